kolweave phase bench, D1 into the I mixer's LO port
* ----------------------------------------------------------------------------
* phase.sp
* Delay-cell phase against DAC_P code, mixer headroom
* ----------------------------------------------------------------------------
.include $ROOT/benches/sources.spice
.option num_threads=1

* ---------------------------------------------------------------- supply and bias
vdd         vdd        0 {vdd}
iref        vdd        iref dc 20u
xbias       vdd 0 iref ib_mix_i ib_mix_q ib_delay_1 ib_delay_2 ib_delay_3 ib_reg_1 ib_reg_2
+ vcm_rf_i vcm_rf_q vcm_aa_e vcm_aa_1 vcm_aa_2 dac_top dac_bottom top_gain bottom_gain
+ top_offset bottom_offset bias

* ---------------------------------------------------------------- DAC_P
* The selects are set for each code in .control.
vselect14   select14   0 0
vselect13   select13   0 0
vselect12   select12   0 0
vselect11   select11   0 0
vselect10   select10   0 0
vselect9    select9    0 0
vselect8    select8    0 0
vselect7    select7    0 0
vselect6    select6    0 0
vselect5    select5    0 0
vselect4    select4    0 0
vselect3    select3    0 0
vselect2    select2    0 0
vselect1    select1    0 0
vselect0    select0    0 0
vselect_b14 select_b14 0 0
vselect_b13 select_b13 0 0
vselect_b12 select_b12 0 0
vselect_b11 select_b11 0 0
vselect_b10 select_b10 0 0
vselect_b9  select_b9  0 0
vselect_b8  select_b8  0 0
vselect_b7  select_b7  0 0
vselect_b6  select_b6  0 0
vselect_b5  select_b5  0 0
vselect_b4  select_b4  0 0
vselect_b3  select_b3  0 0
vselect_b2  select_b2  0 0
vselect_b1  select_b1  0 0
vselect_b0  select_b0  0 0
xdac        vdd 0 select14 select13 select12 select11 select10 select9 select8 select7
+ select6 select5 select4 select3 select2 select1 select0 select_b14 select_b13 select_b12
+ select_b11 select_b10 select_b9 select_b8 select_b7 select_b6 select_b5 select_b4 select_b3
+ select_b2 select_b1 select_b0 dac_top dac_bottom dac_out dac_mid dac11

* ---------------------------------------------------------------- LO2 through D1 as (out, mid)
xlo         lo2_i_p lo2_i_n lo2_q_p lo2_q_n lo2_source common={vdd/2}
xdelay      vdd 0 lo2_i_p lo2_i_n dac_out dac_mid lo_i_p lo_i_n ib_delay_1 vdelay

* ---------------------------------------------------------------- mixers and load
* 230.625 MHz on the I input lands at 25.625 MHz, whole cycles of every
* product in eight LO periods.
vtone_p     tone_p     0 sin(0 5m 230.625e6)
vtone_n     tone_n     0 sin(0 -5m 230.625e6)
rtone_p     tone_p     if_i_p 50
rtone_n     tone_n     if_i_n 50
xifin_i     vdd 0 if_i_p if_i_n rf_i_p rf_i_n vcm_rf_i ifin
xifin_q     vdd 0 0 0 rf_q_p rf_q_n vcm_rf_q ifin
xmix_i      vdd 0 rf_i_p rf_i_n lo_i_p lo_i_n dac_mid dac_mid bb_p bb_n ib_mix_i ifmix
* The quiet Q mixer adds its DC current to bbload, its gain pair at the
* string top as at gain code 2047.
xmix_q      vdd 0 rf_q_p rf_q_n 0 0 dac_top dac_mid bb_p bb_n ib_mix_q ifmix
xload       vdd 0 bb_p bb_n bbload
xaa         vdd 0 bb_p bb_n e_p e_n vcm_aa_e 0 antialias

.control
save v(lo_i_p) v(lo_i_n) v(lo2_i_p) v(lo2_i_n) v(bb_p) v(bb_n)
+ v(xmix_i.drain_p) v(xmix_i.drain_n) v(xmix_i.tail_main)
+ @m.xmix_i.xin_p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmix_i.xin_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xmix_i.xquad_pp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmix_i.xquad_pn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xmix_i.xquad_np.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmix_i.xquad_nn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let supply = @vdd[dc]

* Each code gets its own operating point and transient from the same
* netlist, so the codes share one mismatch draw.
foreach code 1024 1016 1032 0 2047
  * DAC selects, the fine code reversed on odd segments
  let segment = floor($code / 64)
  let fine = $code - 64 * segment
  if segment % 2
    let fine = 63 - fine
  end
  let word = floor((segment + 1) / 2) * 1024 + floor(segment / 2) * 64 + fine
  foreach bit 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    let level = supply * (floor(word / 2^$bit) % 2)
    alter vselect$bit dc = $&level
    let level = supply - level
    alter vselect_b$bit dc = $&level
  end

  * eight LO periods after 60.976 ns of settling
  tran 0.02n 100n 0 0.05n
  let lo = v(lo_i_p) - v(lo_i_n)
  let ref = v(lo2_i_p) - v(lo2_i_n)
  let bb = v(bb_p) - v(bb_n)
  let lo_cos_wave = lo * cos(2 * pi * 205e6 * time)
  let lo_sin_wave = lo * sin(2 * pi * 205e6 * time)
  let ref_cos_wave = ref * cos(2 * pi * 205e6 * time)
  let ref_sin_wave = ref * sin(2 * pi * 205e6 * time)
  let bb_cos_wave = bb * cos(2 * pi * 25.625e6 * time)
  let bb_sin_wave = bb * sin(2 * pi * 25.625e6 * time)
  meas tran lo_{$code}_cos integ lo_cos_wave from=60.976n to=100n
  meas tran lo_{$code}_sin integ lo_sin_wave from=60.976n to=100n
  meas tran ref_{$code}_cos integ ref_cos_wave from=60.976n to=100n
  meas tran ref_{$code}_sin integ ref_sin_wave from=60.976n to=100n
  meas tran bb_{$code}_cos integ bb_cos_wave from=60.976n to=100n
  meas tran bb_{$code}_sin integ bb_sin_wave from=60.976n to=100n

  * least Vds - Vdsat over the window, the lower of each pair of devices
  * taken as 0.5 (a + b - |a - b|), since ngspice has no elementwise min
  let pair_p = v(xmix_i.drain_p) - v(xmix_i.tail_main) - @m.xmix_i.xin_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let pair_n = v(xmix_i.drain_n) - v(xmix_i.tail_main) - @m.xmix_i.xin_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let quad_pp = v(bb_n) - v(xmix_i.drain_p) - @m.xmix_i.xquad_pp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let quad_pn = v(bb_p) - v(xmix_i.drain_p) - @m.xmix_i.xquad_pn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let quad_np = v(bb_p) - v(xmix_i.drain_n) - @m.xmix_i.xquad_np.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let quad_nn = v(bb_n) - v(xmix_i.drain_n) - @m.xmix_i.xquad_nn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let pair = 0.5 * (pair_p + pair_n - abs(pair_p - pair_n))
  let quad_p = 0.5 * (quad_pp + quad_pn - abs(quad_pp - quad_pn))
  let quad_n = 0.5 * (quad_np + quad_nn - abs(quad_np - quad_nn))
  let quad = 0.5 * (quad_p + quad_n - abs(quad_p - quad_n))
  meas tran pair_margin_$code min pair from=60.976n to=100n
  meas tran quad_margin_$code min quad from=60.976n to=100n
end
.endc
.end
