kolweave gain bench, Q mixer trim against DAC_G code
* ----------------------------------------------------------------------------
* gain.sp
* Gain trim, steered tail and bias currents
* ----------------------------------------------------------------------------
.include $ROOT/benches/sources.spice
.option num_threads=1

* ---------------------------------------------------------------- supply and bias
vdd         vdd        0 {vdd}
iref        vdd        iref dc 20u
xbias       vdd 0 iref ib_mix_i ib_mix_q ib_delay_1 ib_delay_2 ib_delay_3 ib_reg_1 ib_reg_2
+ vcm_rf_i vcm_rf_q vcm_aa_e vcm_aa_1 vcm_aa_2 top_phase bottom_phase dac_top dac_bottom
+ top_offset bottom_offset bias

* ---------------------------------------------------------------- DAC_G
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

* ---------------------------------------------------------------- LO2 through D2 at mid
xlo         lo2_i_p lo2_i_n lo2_q_p lo2_q_n lo2_source common={vdd/2}
xdelay      vdd 0 lo2_q_p lo2_q_n dac_mid dac_mid lo_q_p lo_q_n ib_delay_2 vdelay

* ---------------------------------------------------------------- mixers and load
* A 225 MHz tone on the Q input lands at 20 MHz. The I mixer is quiet with
* its LO ports grounded, so it only adds its DC current to bbload.
xtone       if_i_p if_i_n if_q_p if_q_n image_tone frequency=225e6
xifin_q     vdd 0 if_q_p if_q_n rf_q_p rf_q_n vcm_rf_q ifin
xifin_i     vdd 0 0 0 rf_i_p rf_i_n vcm_rf_i ifin
xmix_q      vdd 0 rf_q_p rf_q_n lo_q_p lo_q_n dac_out dac_mid bb_p bb_n ib_mix_q ifmix
xmix_i      vdd 0 rf_i_p rf_i_n 0 0 dac_mid dac_mid bb_p bb_n ib_mix_i ifmix
xload       vdd 0 bb_p bb_n bbload
xaa         vdd 0 bb_p bb_n e_p e_n vcm_aa_e 0 antialias

* ---------------------------------------------------------------- regressor mixer, enabled
* loads ib_reg_2 and the Q input as in the stage
venable     enable     0 {vdd}
vchop       chop       0 0
vchop_b     chop_b     0 {vdd}
xreg        vdd 0 rf_q_p rf_q_n 0 0 chop chop_b enable x_p x_n ib_reg_2 regmix

.control
save v(bb_p) v(bb_n) v(xmix_q.steer_common)
let supply = @vdd[dc]

* ---------------------------------------------------------------- codes
* Each code gets its own operating point and transient from the same
* netlist, so the codes share one mismatch draw.
foreach code 1024 0 2047 1843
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

  op
  let tail_sd_$code = supply - v(xmix_q.steer_common)
  let tail_vdsat_$code = abs(@m.xmix_q.xsteer_tail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let tail_current_$code = abs(@m.xmix_q.xsteer_tail.msky130_fd_pr__pfet_01v8_lvt[id])
  let steer_phase_$code = abs(@m.xmix_q.xsteer_n.msky130_fd_pr__pfet_01v8_lvt[id])
  let steer_cross_$code = abs(@m.xmix_q.xsteer_p.msky130_fd_pr__pfet_01v8_lvt[id])
  print tail_sd_$code tail_vdsat_$code tail_current_$code steer_phase_$code steer_cross_$code

  * bias currents at mid code
  if $code = 1024
    let bias_out_mix_q   = abs(@m.xbias.xout_mix_q.msky130_fd_pr__pfet_01v8_lvt[id])
    let bias_out_mix_i   = abs(@m.xbias.xout_mix_i.msky130_fd_pr__pfet_01v8_lvt[id])
    let bias_out_delay_2 = abs(@m.xbias.xout_delay_2.msky130_fd_pr__pfet_01v8_lvt[id])
    let bias_out_reg_2   = abs(@m.xbias.xout_reg_2.msky130_fd_pr__pfet_01v8_lvt[id])
    let bias_dac_gain    = abs(@m.xbias.xdac_source_gain.msky130_fd_pr__pfet_01v8_lvt[id])
    let bias_rf_source_q = abs(@m.xbias.xrf_source_q.msky130_fd_pr__pfet_01v8_lvt[id])
    let bias_rf_source_i = abs(@m.xbias.xrf_source_i.msky130_fd_pr__pfet_01v8_lvt[id])
    let bias_aa_source_e = abs(@m.xbias.xaa_source_e.msky130_fd_pr__pfet_01v8_lvt[id])
    let mix_main_tail    = abs(@m.xmix_q.xmain_tail.msky130_fd_pr__nfet_01v8[id])
    let mix_bleed_p      = abs(@m.xmix_q.xbleed_p.msky130_fd_pr__pfet_01v8_lvt[id])
    let mix_bleed_n      = abs(@m.xmix_q.xbleed_n.msky130_fd_pr__pfet_01v8_lvt[id])
    let mix_replica      = abs(@m.xmix_q.xrep_source.msky130_fd_pr__pfet_01v8_lvt[id])
    let reg_tail         = abs(@m.xreg.xtail.msky130_fd_pr__nfet_01v8[id])
    let reg_replica      = abs(@m.xreg.xrep_source.msky130_fd_pr__pfet_01v8_lvt[id])
    print bias_out_mix_q bias_out_mix_i bias_out_delay_2 bias_out_reg_2 bias_dac_gain
    print bias_rf_source_q bias_rf_source_i bias_aa_source_e
    print mix_main_tail mix_bleed_p mix_bleed_n mix_replica reg_tail reg_replica
  end

  * the 80 % point needs only the operating point
  if $code = 1843
    break
  end

  * two 20 MHz periods after 80 ns of settling
  tran 0.05n 180n 0 0.1n
  let bb_cos_wave = (v(bb_p) - v(bb_n)) * cos(2 * pi * 20e6 * time)
  let bb_sin_wave = (v(bb_p) - v(bb_n)) * sin(2 * pi * 20e6 * time)
  meas tran bb_{$code}_cos integ bb_cos_wave from=80n to=180n
  meas tran bb_{$code}_sin integ bb_sin_wave from=80n to=180n
end
.endc
.end
