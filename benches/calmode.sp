kolweave calibration-mode bench
* ----------------------------------------------------------------------------
* calmode.sp
* Whole stage calibrating on the pilot, supply power
* ----------------------------------------------------------------------------
* The engine is built with its chop window counter starting at 13, so the
* chop toggles at the fourth clock, between the two lo_skew windows. The
* engine's settle holds the regressor paths' antialias coupling until the
* fourth clock as well, and the signs registered up to the seventh were
* decided before the release or across the toggle, so the codes step at
* the eighth and ninth clocks, where the run ends.

.include $ROOT/circuits/kolweave.spice
.include $ROOT/rtl/sslms_logic.spice
.include $ROOT/benches/sources.spice
.model sslms_vvp d_cosim simulation="ivlng" sim_args=["engine.vvp"]

.options reltol=1e-3 bypass=1 klu

* ---------------------------------------------------------------- stage
xdut vdd vss iref lo2_i_p lo2_i_n lo2_q_p lo2_q_n if_i_p if_i_n if_q_p if_q_n clk reset_n calibrate
+ preset preset_phase10 preset_phase9 preset_phase8 preset_phase7 preset_phase6 preset_phase5
+ preset_phase4 preset_phase3 preset_phase2 preset_phase1 preset_phase0 preset_gain10 preset_gain9
+ preset_gain8 preset_gain7 preset_gain6 preset_gain5 preset_gain4 preset_gain3 preset_gain2
+ preset_gain1 preset_gain0 preset_offset10 preset_offset9 preset_offset8 preset_offset7
+ preset_offset6 preset_offset5 preset_offset4 preset_offset3 preset_offset2 preset_offset1
+ preset_offset0 bb_p bb_n cal_done code_phase10 code_phase9 code_phase8 code_phase7 code_phase6
+ code_phase5 code_phase4 code_phase3 code_phase2 code_phase1 code_phase0 code_gain10 code_gain9
+ code_gain8 code_gain7 code_gain6 code_gain5 code_gain4 code_gain3 code_gain2 code_gain1 code_gain0
+ code_offset10 code_offset9 code_offset8 code_offset7 code_offset6 code_offset5 code_offset4
+ code_offset3 code_offset2 code_offset1 code_offset0 kolweave

* ---------------------------------------------------------------- supplies and bias
vdd        vdd 0 {vdd}
vss        vss 0 0
iref       vdd iref dc 20u

* ---------------------------------------------------------------- LO2, pilot and next stage
xlo        lo2_i_p lo2_i_n lo2_q_p lo2_q_n lo2_source common={vdd/2}
xpilot     if_i_p if_i_n if_q_p if_q_n pilot_tone
cnext_p    bb_p 0 0.2p
cnext_n    bb_n 0 0.2p

* ---------------------------------------------------------------- clock, reset, mode
* A pulse at 10 ns, while reset_n is low, applies the engine's asynchronous
* reset, which has no edge in the co-simulation otherwise. The clock then
* runs at 5 MHz from 49.5 ns.
vreset_pulse clock_pulse 0 pwl(0 0 9.5n 0 10.5n {vdd} 19.5n {vdd} 20.5n 0)
vclock     clock_source clock_pulse pulse(0 {vdd} 49.5n 1n 1n 99n 200n)
rclock     clock_source clk 50
vreset     reset_n 0 pwl(0 0 25n 0 25.2n {vdd})
vcalibrate calibrate 0 dc {vdd}
* mid codes load at the first clock, then the engine runs
vpreset    preset 0 pwl(0 {vdd} 149.5n {vdd} 149.7n 0)
vpreset_phase10  preset_phase10  0 dc {vdd}
vpreset_phase9  preset_phase9  0 dc 0
vpreset_phase8  preset_phase8  0 dc 0
vpreset_phase7  preset_phase7  0 dc 0
vpreset_phase6  preset_phase6  0 dc 0
vpreset_phase5  preset_phase5  0 dc 0
vpreset_phase4  preset_phase4  0 dc 0
vpreset_phase3  preset_phase3  0 dc 0
vpreset_phase2  preset_phase2  0 dc 0
vpreset_phase1  preset_phase1  0 dc 0
vpreset_phase0  preset_phase0  0 dc 0
vpreset_gain10   preset_gain10   0 dc {vdd}
vpreset_gain9   preset_gain9   0 dc 0
vpreset_gain8   preset_gain8   0 dc 0
vpreset_gain7   preset_gain7   0 dc 0
vpreset_gain6   preset_gain6   0 dc 0
vpreset_gain5   preset_gain5   0 dc 0
vpreset_gain4   preset_gain4   0 dc 0
vpreset_gain3   preset_gain3   0 dc 0
vpreset_gain2   preset_gain2   0 dc 0
vpreset_gain1   preset_gain1   0 dc 0
vpreset_gain0   preset_gain0   0 dc 0
vpreset_offset10 preset_offset10 0 dc {vdd}
vpreset_offset9 preset_offset9 0 dc 0
vpreset_offset8 preset_offset8 0 dc 0
vpreset_offset7 preset_offset7 0 dc 0
vpreset_offset6 preset_offset6 0 dc 0
vpreset_offset5 preset_offset5 0 dc 0
vpreset_offset4 preset_offset4 0 dc 0
vpreset_offset3 preset_offset3 0 dc 0
vpreset_offset2 preset_offset2 0 dc 0
vpreset_offset1 preset_offset1 0 dc 0
vpreset_offset0 preset_offset0 0 dc 0

.control
shell cp "$ROOT/build/engine/sslms_engine_calmode.vvp" engine.vvp
set xtrtol=7
* Gmin stepping can end on a false operating point, so the operating point
* is a transient of 10 us from rest alone.
optran 0 0 0 100n 10u 0
save v(vdd) i(vdd) v(xdut.chop) v(xdut.lo_q_p) v(xdut.lo_q_n) v(xdut.lo_x_p) v(xdut.lo_x_n) v(code_phase10) v(code_phase9) v(code_phase8) v(code_phase7) v(code_phase6) v(code_phase5) v(code_phase4) v(code_phase3) v(code_phase2) v(code_phase1) v(code_phase0) v(code_gain10) v(code_gain9) v(code_gain8) v(code_gain7) v(code_gain6) v(code_gain5) v(code_gain4) v(code_gain3) v(code_gain2) v(code_gain1) v(code_gain0) v(code_offset10) v(code_offset9) v(code_offset8) v(code_offset7) v(code_offset6) v(code_offset5) v(code_offset4) v(code_offset3) v(code_offset2) v(code_offset1) v(code_offset0)
tran 0.05n 1850n 0 0.2n

* power over five whole clocks
let supply_power_wave = -v(vdd) * i(vdd)
meas tran supply_power avg supply_power_wave from=249.5n to=1249.5n
meas tran supply_level find v(vdd) at=100n

* codes 150 ns after each clock edge
let vdd_half = supply_level / 2
let phase_code = 1024*(v(code_phase10) gt vdd_half) + 512*(v(code_phase9) gt vdd_half) + 256*(v(code_phase8) gt vdd_half) + 128*(v(code_phase7) gt vdd_half) + 64*(v(code_phase6) gt vdd_half) + 32*(v(code_phase5) gt vdd_half) + 16*(v(code_phase4) gt vdd_half) + 8*(v(code_phase3) gt vdd_half) + 4*(v(code_phase2) gt vdd_half) + 2*(v(code_phase1) gt vdd_half) + 1*(v(code_phase0) gt vdd_half)
let gain_code = 1024*(v(code_gain10) gt vdd_half) + 512*(v(code_gain9) gt vdd_half) + 256*(v(code_gain8) gt vdd_half) + 128*(v(code_gain7) gt vdd_half) + 64*(v(code_gain6) gt vdd_half) + 32*(v(code_gain5) gt vdd_half) + 16*(v(code_gain4) gt vdd_half) + 8*(v(code_gain3) gt vdd_half) + 4*(v(code_gain2) gt vdd_half) + 2*(v(code_gain1) gt vdd_half) + 1*(v(code_gain0) gt vdd_half)
let offset_code = 1024*(v(code_offset10) gt vdd_half) + 512*(v(code_offset9) gt vdd_half) + 256*(v(code_offset8) gt vdd_half) + 128*(v(code_offset7) gt vdd_half) + 64*(v(code_offset6) gt vdd_half) + 32*(v(code_offset5) gt vdd_half) + 16*(v(code_offset4) gt vdd_half) + 8*(v(code_offset3) gt vdd_half) + 4*(v(code_offset2) gt vdd_half) + 2*(v(code_offset1) gt vdd_half) + 1*(v(code_offset0) gt vdd_half)
foreach at 199.5n 399.5n 599.5n 799.5n 999.5n 1199.5n 1399.5n 1599.5n 1799.5n
  meas tran phase_now find phase_code at=$at
  meas tran gain_now find gain_code at=$at
  meas tran offset_now find offset_code at=$at
  echo codes_at $at $&phase_now $&gain_now $&offset_now
end

* D2 against D3 at the LO ports with the regressor mixers running, over 41
* LO cycles before the chop toggles at the fourth clock and 41 after it
let lo_q_wave = v(xdut.lo_q_p) - v(xdut.lo_q_n)
let lo_x_wave = v(xdut.lo_x_p) - v(xdut.lo_x_n)
let lo_q_cos_wave = lo_q_wave * cos(2*pi*205e6*time)
let lo_q_sin_wave = lo_q_wave * sin(2*pi*205e6*time)
let lo_x_cos_wave = lo_x_wave * cos(2*pi*205e6*time)
let lo_x_sin_wave = lo_x_wave * sin(2*pi*205e6*time)
meas tran lo_q_early_cos integ lo_q_cos_wave from=440n to=640n
meas tran lo_q_early_sin integ lo_q_sin_wave from=440n to=640n
meas tran lo_x_early_cos integ lo_x_cos_wave from=440n to=640n
meas tran lo_x_early_sin integ lo_x_sin_wave from=440n to=640n
meas tran lo_q_late_cos integ lo_q_cos_wave from=1000n to=1200n
meas tran lo_q_late_sin integ lo_q_sin_wave from=1000n to=1200n
meas tran lo_x_late_cos integ lo_x_cos_wave from=1000n to=1200n
meas tran lo_x_late_sin integ lo_x_sin_wave from=1000n to=1200n
meas tran chop_early find v(xdut.chop) at=540n
meas tran chop_late find v(xdut.chop) at=1100n
.endc
.end
