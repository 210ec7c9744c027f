kolweave model calibration loop
* ----------------------------------------------------------------------------
* model_loop.sp
* Behavioural stage calibrating on the pilot with the engine
* ----------------------------------------------------------------------------
* Run from a folder that holds kolweave.osdi (openvaf model/kolweave.va),
* engine.vvp (scripts/engine.tcl, default parameters), a .spiceinit with
* num_threads=1 and model_parameters.spice, the .model line of the stage
* at its corner. d_cosim lowercases its file name, so the engine must keep
* the lowercase name engine.vvp.

.include ../rtl/sslms_codes.spice
.include model_parameters.spice
.model sslms_vvp d_cosim simulation="ivlng" sim_args=["engine.vvp"]

.param vdd=1.8
.options noinit

* ---------------------------------------------------------------- supplies
vdd        vdd 0 {vdd}
vss        vss 0 0
vlow       low 0 0

* ---------------------------------------------------------------- pilot envelopes
* 211.1 MHz against LO2 at 205 MHz is +6.1 MHz. The pilot is on the image
* side in negative sequence, Q leading I, so S_Q = +j S_I. The model applies
* the Q path's first-IF error itself, so both envelopes are 30 mV, the
* pilot's peak at each first-IF input.
.param pilot=30m
vi_re      i_re 0 dc 0 sin(0 {pilot} 6.1e6 0 0 90)
vi_im      i_im 0 dc 0 sin(0 {pilot} 6.1e6 0 0 0)
vq_re      q_re 0 dc 0 sin(0 {pilot} 6.1e6 0 0 180)
vq_im      q_im 0 dc 0 sin(0 {pilot} 6.1e6 0 0 90)

* ---------------------------------------------------------------- stage
nstage     i_re i_im q_re q_im phase_level gain_level offset_level chop y e r1 r2 irr kolweave_model

* ---------------------------------------------------------------- DAC codes from the engine's code bits
* The bits are weighted by level, not thresholded, so the bits of a code
* ramp together and an edge shows no stray code, except where bit 10 changes
* (see the 1 us grid below).
bphase_level  phase_level 0 v = (1024*v(code_phase10) + 512*v(code_phase9) + 256*v(code_phase8)
+ + 128*v(code_phase7) + 64*v(code_phase6) + 32*v(code_phase5) + 16*v(code_phase4) + 8*v(code_phase3)
+ + 4*v(code_phase2) + 2*v(code_phase1) + v(code_phase0)) / {vdd}
bgain_level   gain_level 0 v = (1024*v(code_gain10) + 512*v(code_gain9) + 256*v(code_gain8)
+ + 128*v(code_gain7) + 64*v(code_gain6) + 32*v(code_gain5) + 16*v(code_gain4) + 8*v(code_gain3)
+ + 4*v(code_gain2) + 2*v(code_gain1) + v(code_gain0)) / {vdd}
boffset_level offset_level 0 v = (1024*v(code_offset10) + 512*v(code_offset9) + 256*v(code_offset8)
+ + 128*v(code_offset7) + 64*v(code_offset6) + 32*v(code_offset5) + 16*v(code_offset4)
+ + 8*v(code_offset3) + 4*v(code_offset2) + 2*v(code_offset1) + v(code_offset0)) / {vdd}

* ---------------------------------------------------------------- comparators
* Each decides at a rising clock edge, so the engine registers at the next
* edge the sign decided at the edge before, as with the StrongARMs.
asense     [ e r1 r2 ] [ d_e d_r1 d_r2 ] sense
.model sense adc_bridge in_low=0 in_high=0
aclock     [ clk ] [ d_clk ] clock_in
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2}
adecide_e  d_e  d_clk null null d_sign_error null decide
adecide_x1 d_r1 d_clk null null d_sign_x1    null decide
adecide_x2 d_r2 d_clk null null d_sign_x2    null decide
.model decide d_dff clk_delay=100p set_delay=100p reset_delay=100p
asign      [ d_sign_error d_sign_x1 d_sign_x2 ] [ sign_error sign_x1 sign_x2 ] sign_out
.model sign_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* ---------------------------------------------------------------- engine
xlogic vdd vss clk reset_n calibrate low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low sign_error sign_x1 sign_x2
+ chop chop_b enable settle cal_done code_phase10 code_phase9 code_phase8 code_phase7 code_phase6
+ code_phase5 code_phase4 code_phase3 code_phase2 code_phase1 code_phase0 code_gain10 code_gain9
+ code_gain8 code_gain7 code_gain6 code_gain5 code_gain4 code_gain3 code_gain2 code_gain1 code_gain0
+ code_offset10 code_offset9 code_offset8 code_offset7 code_offset6 code_offset5 code_offset4
+ code_offset3 code_offset2 code_offset1 code_offset0 sslms_codes

* ---------------------------------------------------------------- clock, reset, mode
* A pulse at 10 ns, while reset_n is low, applies the engine's asynchronous
* reset, which has no edge in the co-simulation otherwise. The 5 MHz clock
* runs from 49.5 ns, and the 6000 clocks of calibration end near 1.2 ms.
vreset_pulse clock_pulse 0 pwl(0 0 9.5n 0 10.5n {vdd} 19.5n {vdd} 20.5n 0)
vclock       clock_source clock_pulse pulse(0 {vdd} 49.5n 1n 1n 99n 200n)
rclock       clock_source clk 50
vreset       reset_n 0 pwl(0 0 25n 0 25.2n {vdd})
vcalibrate   calibrate 0 dc {vdd}

.control
pre_osdi kolweave.osdi
set xtrtol=7
save v(irr) v(phase_level) v(gain_level) v(offset_level) v(cal_done) v(r1) v(r2)
tran 1u 1.25m 0 20n

* ---------------------------------------------------------------- figures
meas tran irr_before_db find v(irr) at=150n
meas tran irr_after_db find v(irr) at=1.25m
meas tran phase_code find v(phase_level) at=1.25m
meas tran gain_code find v(gain_level) at=1.25m
meas tran offset_code find v(offset_level) at=1.25m
meas tran done_level find v(cal_done) at=1.25m

* regressor amplitude at the comparators, chop low, before the first toggle
meas tran r1_high max v(r1) from=0.2u to=3u
meas tran r1_low min v(r1) from=0.2u to=3u
meas tran r2_high max v(r2) from=0.2u to=3u
meas tran r2_low min v(r2) from=0.2u to=3u
let r1_swing = r1_high - r1_low
let r2_swing = r2_high - r2_low
let regressor_mv = 0.25e3 * (r1_swing + r2_swing - abs(r1_swing - r2_swing))
print regressor_mv

* IRR within 1 dB of its final value, and above 50 dB, from then on
* Near a null one phase LSB moves the IRR by tens of dB, so the 1 dB band
* closes only at the last code toggle.
let irr_band = abs(v(irr) - irr_after_db)
meas tran irr_settled when irr_band=1 cross=last
meas tran irr_above_50db when v(irr)=50 cross=last
let irr_settled_ms = irr_settled * 1e3
let irr_50db_ms = irr_above_50db * 1e3
print irr_settled_ms irr_50db_ms

* ---------------------------------------------------------------- on the 1 us grid
* The codes are read on the grid of the step above, 50 ns from any clock
* edge. Bit 10 of each code reaches its level 1 ps after the other bits, so
* a code crossing 1023 to 1024 glitches by about five codes inside its edge.
let phase_band = abs(v(phase_level) - phase_code)
let gain_band = abs(v(gain_level) - gain_code)
let offset_band = abs(v(offset_level) - offset_code)
linearize v(irr) phase_band gain_band offset_band

* convergence, every code within 2 LSB of its final value from then on
meas tran phase_settled when phase_band=2.5 cross=last
meas tran gain_settled when gain_band=2.5 cross=last
meas tran offset_settled when offset_band=2.5 cross=last
let converge_ms = max(phase_settled, max(gain_settled, offset_settled)) * 1e3
print converge_ms

* IRR for the datasheet's plot
let irr_trace = v(irr)
wrdata irr_trace.txt irr_trace
.endc
.end
