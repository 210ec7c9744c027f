* ----------------------------------------------------------------------------
* kolweave.spice
* Second-IF stage top cell
* ----------------------------------------------------------------------------

.subckt kolweave vdd vss iref lo2_i_p lo2_i_n lo2_q_p lo2_q_n if_i_p if_i_n if_q_p if_q_n clk
+ reset_n calibrate preset preset_phase10 preset_phase9 preset_phase8 preset_phase7 preset_phase6
+ preset_phase5 preset_phase4 preset_phase3 preset_phase2 preset_phase1 preset_phase0 preset_gain10
+ preset_gain9 preset_gain8 preset_gain7 preset_gain6 preset_gain5 preset_gain4 preset_gain3
+ preset_gain2 preset_gain1 preset_gain0 preset_offset10 preset_offset9 preset_offset8
+ preset_offset7 preset_offset6 preset_offset5 preset_offset4 preset_offset3 preset_offset2
+ preset_offset1 preset_offset0 bb_p bb_n cal_done code_phase10 code_phase9 code_phase8 code_phase7
+ code_phase6 code_phase5 code_phase4 code_phase3 code_phase2 code_phase1 code_phase0 code_gain10
+ code_gain9 code_gain8 code_gain7 code_gain6 code_gain5 code_gain4 code_gain3 code_gain2 code_gain1
+ code_gain0 code_offset10 code_offset9 code_offset8 code_offset7 code_offset6 code_offset5
+ code_offset4 code_offset3 code_offset2 code_offset1 code_offset0

* ------------------------------------------------------------------ signal path
* The I mixer's gain pair and the regressor comparators' trim pairs sit at DAC mids
xifin_i   vdd vss if_i_p if_i_n rf_i_p rf_i_n vcm_rf_i ifin
xifin_q   vdd vss if_q_p if_q_n rf_q_p rf_q_n vcm_rf_q ifin
xmix_i    vdd vss rf_i_p rf_i_n lo_i_p lo_i_n dac_gain_mid dac_gain_mid bb_p bb_n ib_mix_i ifmix
xmix_q    vdd vss rf_q_p rf_q_n lo_q_p lo_q_n dac_gain dac_gain_mid bb_p bb_n ib_mix_q ifmix
xload     vdd vss bb_p bb_n bbload

* ------------------------------------------------------------------ LO2 delay cells
* D1 takes the phase DAC as (out, mid), D2 and its dummy D3 as (mid, out)
xdelay_1  vdd vss lo2_i_p lo2_i_n dac_phase dac_phase_mid lo_i_p lo_i_n ib_delay_1 vdelay
xdelay_2  vdd vss lo2_q_p lo2_q_n dac_phase_mid dac_phase lo_q_p lo_q_n ib_delay_2 vdelay
xdelay_3  vdd vss lo2_q_p lo2_q_n dac_phase_mid dac_phase lo_x_p lo_x_n ib_delay_3 vdelay

* ------------------------------------------------------------------ regressors
xreg_1    vdd vss rf_i_p rf_i_n lo_x_p lo_x_n chop chop_b enable x1_p x1_n ib_reg_1 regmix
xreg_2    vdd vss rf_q_p rf_q_n lo_x_p lo_x_n chop chop_b enable x2_p x2_n ib_reg_2 regmix

* ------------------------------------------------------------------ antialias and comparators
* The engine's settle holds the regressor paths' coupling while the
* regressor mixers power up. The IF mixers never power down, so the error
* path's coupling is settled from the operating point and its hold is off.
xaa_e     vdd vss bb_p bb_n e_p e_n vcm_aa_e vss antialias
xaa_1     vdd vss x1_p x1_n r1_p r1_n vcm_aa_1 settle antialias
xaa_2     vdd vss x2_p x2_n r2_p r2_n vcm_aa_2 settle antialias
xcmp_e    vdd vss clk e_p e_n dac_offset dac_offset_mid enable sign_error strongarm
xcmp_1    vdd vss clk r1_p r1_n dac_offset_mid dac_offset_mid enable sign_x1 strongarm
xcmp_2    vdd vss clk r2_p r2_n dac_offset_mid dac_offset_mid enable sign_x2 strongarm

* ------------------------------------------------------------------ DACs
xdac_phase vdd vss select_phase_14 select_phase_13 select_phase_12 select_phase_11 select_phase_10
+ select_phase_9 select_phase_8 select_phase_7 select_phase_6 select_phase_5 select_phase_4
+ select_phase_3 select_phase_2 select_phase_1 select_phase_0 select_b_phase_14 select_b_phase_13
+ select_b_phase_12 select_b_phase_11 select_b_phase_10 select_b_phase_9 select_b_phase_8
+ select_b_phase_7 select_b_phase_6 select_b_phase_5 select_b_phase_4 select_b_phase_3
+ select_b_phase_2 select_b_phase_1 select_b_phase_0 dac_top_phase dac_bottom_phase dac_phase
+ dac_phase_mid dac11
xdac_gain  vdd vss select_gain_14 select_gain_13 select_gain_12 select_gain_11 select_gain_10
+ select_gain_9 select_gain_8 select_gain_7 select_gain_6 select_gain_5 select_gain_4 select_gain_3
+ select_gain_2 select_gain_1 select_gain_0 select_b_gain_14 select_b_gain_13 select_b_gain_12
+ select_b_gain_11 select_b_gain_10 select_b_gain_9 select_b_gain_8 select_b_gain_7 select_b_gain_6
+ select_b_gain_5 select_b_gain_4 select_b_gain_3 select_b_gain_2 select_b_gain_1 select_b_gain_0
+ dac_top_gain dac_bottom_gain dac_gain dac_gain_mid dac11
xdac_offset vdd vss select_offset_14 select_offset_13 select_offset_12 select_offset_11
+ select_offset_10 select_offset_9 select_offset_8 select_offset_7 select_offset_6 select_offset_5
+ select_offset_4 select_offset_3 select_offset_2 select_offset_1 select_offset_0 select_b_offset_14
+ select_b_offset_13 select_b_offset_12 select_b_offset_11 select_b_offset_10 select_b_offset_9
+ select_b_offset_8 select_b_offset_7 select_b_offset_6 select_b_offset_5 select_b_offset_4
+ select_b_offset_3 select_b_offset_2 select_b_offset_1 select_b_offset_0 dac_top_offset
+ dac_bottom_offset dac_offset dac_offset_mid dac11

* ------------------------------------------------------------------ routes between blocks
xwires    vss lo_i_p lo_i_n lo_q_p lo_q_n lo_x_p lo_x_n rf_i_p rf_i_n rf_q_p rf_q_n bb_p bb_n
+ x1_p x1_n x2_p x2_n e_p e_n r1_p r1_n r2_p r2_n dac_phase dac_phase_mid dac_gain dac_gain_mid
+ dac_offset dac_offset_mid clk wireload

* ------------------------------------------------------------------ bias
xbias     vdd vss iref ib_mix_i ib_mix_q ib_delay_1 ib_delay_2 ib_delay_3 ib_reg_1 ib_reg_2 vcm_rf_i
+ vcm_rf_q vcm_aa_e vcm_aa_1 vcm_aa_2 dac_top_phase dac_bottom_phase dac_top_gain dac_bottom_gain
+ dac_top_offset dac_bottom_offset bias

* ------------------------------------------------------------------ SS-LMS engine
xlogic vdd vss clk reset_n calibrate preset preset_phase10 preset_phase9 preset_phase8 preset_phase7
+ preset_phase6 preset_phase5 preset_phase4 preset_phase3 preset_phase2 preset_phase1 preset_phase0
+ preset_gain10 preset_gain9 preset_gain8 preset_gain7 preset_gain6 preset_gain5 preset_gain4
+ preset_gain3 preset_gain2 preset_gain1 preset_gain0 preset_offset10 preset_offset9 preset_offset8
+ preset_offset7 preset_offset6 preset_offset5 preset_offset4 preset_offset3 preset_offset2
+ preset_offset1 preset_offset0 sign_error sign_x1 sign_x2 chop chop_b enable settle cal_done code_phase10
+ code_phase9 code_phase8 code_phase7 code_phase6 code_phase5 code_phase4 code_phase3 code_phase2
+ code_phase1 code_phase0 code_gain10 code_gain9 code_gain8 code_gain7 code_gain6 code_gain5
+ code_gain4 code_gain3 code_gain2 code_gain1 code_gain0 code_offset10 code_offset9 code_offset8
+ code_offset7 code_offset6 code_offset5 code_offset4 code_offset3 code_offset2 code_offset1
+ code_offset0 select_phase_14 select_phase_13 select_phase_12 select_phase_11 select_phase_10
+ select_phase_9 select_phase_8 select_phase_7 select_phase_6 select_phase_5 select_phase_4
+ select_phase_3 select_phase_2 select_phase_1 select_phase_0 select_b_phase_14 select_b_phase_13
+ select_b_phase_12 select_b_phase_11 select_b_phase_10 select_b_phase_9 select_b_phase_8
+ select_b_phase_7 select_b_phase_6 select_b_phase_5 select_b_phase_4 select_b_phase_3
+ select_b_phase_2 select_b_phase_1 select_b_phase_0 select_gain_14 select_gain_13 select_gain_12
+ select_gain_11 select_gain_10 select_gain_9 select_gain_8 select_gain_7 select_gain_6
+ select_gain_5 select_gain_4 select_gain_3 select_gain_2 select_gain_1 select_gain_0
+ select_b_gain_14 select_b_gain_13 select_b_gain_12 select_b_gain_11 select_b_gain_10
+ select_b_gain_9 select_b_gain_8 select_b_gain_7 select_b_gain_6 select_b_gain_5 select_b_gain_4
+ select_b_gain_3 select_b_gain_2 select_b_gain_1 select_b_gain_0 select_offset_14 select_offset_13
+ select_offset_12 select_offset_11 select_offset_10 select_offset_9 select_offset_8 select_offset_7
+ select_offset_6 select_offset_5 select_offset_4 select_offset_3 select_offset_2 select_offset_1
+ select_offset_0 select_b_offset_14 select_b_offset_13 select_b_offset_12 select_b_offset_11
+ select_b_offset_10 select_b_offset_9 select_b_offset_8 select_b_offset_7 select_b_offset_6
+ select_b_offset_5 select_b_offset_4 select_b_offset_3 select_b_offset_2 select_b_offset_1
+ select_b_offset_0 sslms_logic

.ends kolweave
