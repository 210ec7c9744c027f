* ----------------------------------------------------------------------------
* sources.spice
* Bench LO2, first-IF tones and pilot through 50 ohm
* ----------------------------------------------------------------------------
* Each first-IF input gets 10 mV peak differential. The Q input carries the
* first-IF error of +0.5 dB (5.296 mV against 5 mV a side) and +5 degrees. A
* positive sequence has Q lagging I by 90 degrees. SIN phases are those of a
* sine in degrees, so a cosine has phase 90.

* ------------------------------------------------------------------ LO2
.subckt lo2_source lo2_i_p lo2_i_n lo2_q_p lo2_q_n common=0.9
vi_p  si_p 0 dc {common} sin({common} 0.2 205e6 0 0 90)
vi_n  si_n 0 dc {common} sin({common} 0.2 205e6 0 0 270)
vq_p  sq_p 0 dc {common} sin({common} 0.2 205e6 0 0 0)
vq_n  sq_n 0 dc {common} sin({common} 0.2 205e6 0 0 180)
ri_p  si_p lo2_i_p 50
ri_n  si_n lo2_i_n 50
rq_p  sq_p lo2_q_p 50
rq_n  sq_n lo2_q_n 50
.ends lo2_source

* ------------------------------------------------------------------ desired and image
* desired 209 MHz in positive sequence, image 211 MHz in negative sequence
.subckt weaver_tones if_i_p if_i_n if_q_p if_q_n
vdi_p  di_p 0    dc 0 sin(0 5m     209e6 0 0 90)
vii_p  ti_p di_p dc 0 sin(0 5m     211e6 0 0 90)
vdi_n  di_n 0    dc 0 sin(0 5m     209e6 0 0 270)
vii_n  ti_n di_n dc 0 sin(0 5m     211e6 0 0 270)
vdq_p  dq_p 0    dc 0 sin(0 5.296m 209e6 0 0 5)
viq_p  tq_p dq_p dc 0 sin(0 5.296m 211e6 0 0 185)
vdq_n  dq_n 0    dc 0 sin(0 5.296m 209e6 0 0 185)
viq_n  tq_n dq_n dc 0 sin(0 5.296m 211e6 0 0 5)
ri_p   ti_p if_i_p 50
ri_n   ti_n if_i_n 50
rq_p   tq_p if_q_p 50
rq_n   tq_n if_q_n 50
.ends weaver_tones

* ------------------------------------------------------------------ one negative-sequence tone
* characterisation tone, and the pilot at 211.1 MHz
.subckt image_tone if_i_p if_i_n if_q_p if_q_n frequency=225e6
vi_p  ti_p 0 dc 0 sin(0 5m     {frequency} 0 0 90)
vi_n  ti_n 0 dc 0 sin(0 5m     {frequency} 0 0 270)
vq_p  tq_p 0 dc 0 sin(0 5.296m {frequency} 0 0 185)
vq_n  tq_n 0 dc 0 sin(0 5.296m {frequency} 0 0 5)
ri_p  ti_p if_i_p 50
ri_n  ti_n if_i_n 50
rq_p  tq_p if_q_p 50
rq_n  tq_n if_q_n 50
.ends image_tone

* ------------------------------------------------------------------ calibration pilot
* 211.1 MHz in negative sequence at three times the tones' level, 30 mV
* peak at each input, so that each regressor comparator sees at least three
* times its offset on every mismatch sample (row regressor_offset_ratio)
.subckt pilot_tone if_i_p if_i_n if_q_p if_q_n
vi_p  ti_p 0 dc 0 sin(0 15m     211.1e6 0 0 90)
vi_n  ti_n 0 dc 0 sin(0 15m     211.1e6 0 0 270)
vq_p  tq_p 0 dc 0 sin(0 15.889m 211.1e6 0 0 185)
vq_n  tq_n 0 dc 0 sin(0 15.889m 211.1e6 0 0 5)
ri_p  ti_p if_i_p 50
ri_n  ti_n if_i_n 50
rq_p  tq_p if_q_p 50
rq_n  tq_n if_q_n 50
.ends pilot_tone
