* vdelay bias currents
* ----------------------------------------------------------------------------
* vdelay_bias.sp
* Mirror currents and Vds of one vdelay at codes 1024, 0, 2047
* ----------------------------------------------------------------------------
* The cell is fed by the bias block and its control by a dac11 as (out, mid),
* as in the phase bench. The LO input is quiet, so every figure is DC.

vdd vdd 0 {vdd}
iref vdd iref dc 20u
xbias vdd 0 iref ib_mix_i ib_mix_q ib_delay_1 ib_delay_2 ib_delay_3 ib_reg_1 ib_reg_2 vcm_rf_i
+ vcm_rf_q vcm_aa_e vcm_aa_1 vcm_aa_2 dac_top dac_bottom top_gain_unused bottom_gain_unused
+ top_offset_unused bottom_offset_unused bias
xdac vdd 0 dac_select14 dac_select13 dac_select12 dac_select11 dac_select10 dac_select9 dac_select8
+ dac_select7 dac_select6 dac_select5 dac_select4 dac_select3 dac_select2 dac_select1 dac_select0
+ dac_select_b14 dac_select_b13 dac_select_b12 dac_select_b11 dac_select_b10 dac_select_b9
+ dac_select_b8 dac_select_b7 dac_select_b6 dac_select_b5 dac_select_b4 dac_select_b3 dac_select_b2
+ dac_select_b1 dac_select_b0 dac_top dac_bottom dac_out dac_mid dac11
xdelay vdd 0 0 0 dac_out dac_mid lo_p lo_n ib_delay_1 vdelay
vdac_select14 dac_select14 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n {vdd})
vdac_select_b14 dac_select_b14 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n 0)
vdac_select13 dac_select13 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n 0)
vdac_select_b13 dac_select_b13 0 pwl(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n {vdd})
vdac_select12 dac_select12 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n 0)
vdac_select_b12 dac_select_b12 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n {vdd})
vdac_select11 dac_select11 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n 0)
vdac_select_b11 dac_select_b11 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n {vdd})
vdac_select10 dac_select10 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n 0)
vdac_select_b10 dac_select_b10 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n {vdd})
vdac_select9 dac_select9 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd})
vdac_select_b9 dac_select_b9 0 pwl(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0)
vdac_select8 dac_select8 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n {vdd})
vdac_select_b8 dac_select_b8 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n 0)
vdac_select7 dac_select7 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n {vdd})
vdac_select_b7 dac_select_b7 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n 0)
vdac_select6 dac_select6 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n {vdd})
vdac_select_b6 dac_select_b6 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n 0)
vdac_select5 dac_select5 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n 0)
vdac_select_b5 dac_select_b5 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n {vdd})
vdac_select4 dac_select4 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n 0)
vdac_select_b4 dac_select_b4 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n {vdd})
vdac_select3 dac_select3 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n 0)
vdac_select_b3 dac_select_b3 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n {vdd})
vdac_select2 dac_select2 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n 0)
vdac_select_b2 dac_select_b2 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n {vdd})
vdac_select1 dac_select1 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n 0)
vdac_select_b1 dac_select_b1 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n {vdd})
vdac_select0 dac_select0 0 pwl(0 0 100n 0 100.2n 0 200n 0 200.2n 0)
vdac_select_b0 dac_select_b0 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd} 200n {vdd} 200.2n {vdd})

.control
save v(ib_delay_1) v(xdelay.ref_tail) v(xdelay.pleg_tail) v(xdelay.pref_tail) v(xdelay.fast_ref)
+ v(xdelay.mid_tail) v(xdelay.steer_common) v(vdd) v(xdelay.fast_tail) v(xdelay.slow_tail)
+ @m.xdelay.xbias_diode.msky130_fd_pr__nfet_01v8[id] @m.xdelay.xpleg.msky130_fd_pr__nfet_01v8[id]
+ @m.xdelay.xmid_tail.msky130_fd_pr__nfet_01v8[id] @m.xdelay.xsteer_tail.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdelay.xfast_tail.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdelay.xslow_tail.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdelay.xfast_diode.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdelay.xslow_diode.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.5n 300n

* currents in uA
let reference   = 1e6 * @m.xdelay.xbias_diode.msky130_fd_pr__nfet_01v8[id]
let pmos_feed   = 1e6 * @m.xdelay.xpleg.msky130_fd_pr__nfet_01v8[id]
let mid_tail    = 1e6 * @m.xdelay.xmid_tail.msky130_fd_pr__nfet_01v8[id]
let steer_tail  = 1e6 * @m.xdelay.xsteer_tail.msky130_fd_pr__pfet_01v8_lvt[id]
let fast_tail   = 1e6 * @m.xdelay.xfast_tail.msky130_fd_pr__nfet_01v8_lvt[id]
let slow_tail   = 1e6 * @m.xdelay.xslow_tail.msky130_fd_pr__nfet_01v8_lvt[id]
let fast_diode  = 1e6 * @m.xdelay.xfast_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let slow_diode  = 1e6 * @m.xdelay.xslow_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let steer_vsd   = v(vdd) - v(xdelay.steer_common)
let pdiode_vsd  = v(vdd) - v(xdelay.pref_tail)

* code 1024
meas tran reference_ua       find reference   at=95n
meas tran pmos_feed_ua       find pmos_feed   at=95n
meas tran mid_tail_ua        find mid_tail    at=95n
meas tran steer_tail_ua      find steer_tail  at=95n
meas tran fast_tail_ua       find fast_tail   at=95n
meas tran slow_tail_ua       find slow_tail   at=95n
meas tran fast_diode_ua      find fast_diode  at=95n
meas tran slow_diode_ua      find slow_diode  at=95n

* codes 0 and 2047
meas tran steer_tail_0_ua    find steer_tail  at=195n
meas tran fast_tail_0_ua     find fast_tail   at=195n
meas tran slow_tail_0_ua     find slow_tail   at=195n
meas tran steer_tail_2047_ua find steer_tail  at=295n
meas tran fast_tail_2047_ua  find fast_tail   at=295n
meas tran slow_tail_2047_ua  find slow_tail   at=295n

* diode and copy voltages
meas tran reference_vds      find v(xdelay.ref_tail)     at=95n
meas tran pmos_feed_vds      find v(xdelay.pleg_tail)    at=95n
meas tran mid_tail_vds       find v(xdelay.mid_tail)     at=95n
meas tran pmos_diode_vsd     find pdiode_vsd             at=95n
meas tran steer_tail_vsd     find steer_vsd              at=95n
meas tran fast_diode_vds     find v(xdelay.fast_ref)     at=95n
meas tran fast_tail_vds      find v(xdelay.fast_tail)    at=95n
meas tran slow_tail_vds      find v(xdelay.slow_tail)    at=95n
.endc
.end
