* ----------------------------------------------------------------------------
* wireload.spice
* Estimated routes between the stage's blocks
* ----------------------------------------------------------------------------
* Lengths from the floorplan sketch of the datasheet, section 6, at about
* 0.1 fF/um on metal 2 or 3. These stay until the top level is drawn, so a
* block that is drawn and extracted still sees its routes.

.subckt wireload vss lo_i_p lo_i_n lo_q_p lo_q_n lo_x_p lo_x_n rf_i_p rf_i_n rf_q_p rf_q_n
+ bb_p bb_n x1_p x1_n x2_p x2_n e_p e_n r1_p r1_n r2_p r2_n dac_phase dac_phase_mid
+ dac_gain dac_gain_mid dac_offset dac_offset_mid clk

* ------------------------------------------------------------------ LO2 after the delay cells
* D1 and D2 reach their mixers over 80 um. D3 sits between MX1 and MX2 and
* feeds each over 40 um, so its route equals D2's.
clo_i_p        lo_i_p         vss  8f
clo_i_n        lo_i_n         vss  8f
clo_q_p        lo_q_p         vss  8f
clo_q_n        lo_q_n         vss  8f
clo_x_p        lo_x_p         vss  8f
clo_x_n        lo_x_n         vss  8f

* ------------------------------------------------------------------ first IF, 150 um to a mixer pair
crf_i_p        rf_i_p         vss  15f
crf_i_n        rf_i_n         vss  15f
crf_q_p        rf_q_p         vss  15f
crf_q_n        rf_q_n         vss  15f

* ------------------------------------------------------------------ second IF and regressors
* bb runs 200 um from the mixers past the load to the error filter
cbb_p          bb_p           vss  20f
cbb_n          bb_n           vss  20f
cx1_p          x1_p           vss  6f
cx1_n          x1_n           vss  6f
cx2_p          x2_p           vss  6f
cx2_n          x2_n           vss  6f
ce_p           e_p            vss  4f
ce_n           e_n            vss  4f
cr1_p          r1_p           vss  4f
cr1_n          r1_n           vss  4f
cr2_p          r2_p           vss  4f
cr2_n          r2_n           vss  4f

* ------------------------------------------------------------------ DAC outputs
* DAC_P spans the three delay cells, DAC_G both mixers, DAC_O the comparators
cdac_phase     dac_phase      vss  20f
cdac_phase_mid dac_phase_mid  vss  20f
cdac_gain      dac_gain       vss  15f
cdac_gain_mid  dac_gain_mid   vss  15f
cdac_offset    dac_offset     vss  12f
cdac_offset_mid dac_offset_mid vss 12f

* ------------------------------------------------------------------ comparator clock
cclk           clk            vss  15f

.ends wireload
