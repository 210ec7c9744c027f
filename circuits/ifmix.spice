* ----------------------------------------------------------------------------
* ifmix.spice
* Gilbert IF mixer with tail-steered gain trim
* ----------------------------------------------------------------------------

.subckt ifmix vdd vss rf_p rf_n lo_p lo_n gain_p gain_n out_p out_n ibias

* ============================================================================
* Bias mirrors
* ============================================================================

* The cascode gates sit at the input common mode and the cascodes run at the
* input pair's density, so the reference diode and every NMOS feed sit at the
* main tail's Vds at every corner.
xcm_p             rf_p           cascode_gate vss        sky130_fd_pr__res_high_po_0p35 l=108
xcm_n             rf_n           cascode_gate vss        sky130_fd_pr__res_high_po_0p35 l=108
* about 0.8 pF, a corner near 2 MHz with the resistors
xcm_cap           vss            cascode_gate vss vss    sky130_fd_pr__nfet_01v8     w=10  l=10   nf=1
+ ad=2.9   as=2.9   pd=20.58 ps=20.58

* 20 uA reference, diode-connected through its cascode
xbias_cascode     ibias          cascode_gate bias_drain vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78  ps=3.78
* two 5 um fingers, since single-finger devices copy about 6 % off
xbias_diode       bias_drain     ibias        vss vss    sky130_fd_pr__nfet_01v8     w=10  l=1    nf=2
+ ad=1.45  as=1.45  pd=12    ps=12

* cascoded feed of the PMOS reference
xpmos_feed        feed_drain     ibias        vss vss    sky130_fd_pr__nfet_01v8     w=10  l=1    nf=2
+ ad=1.45  as=1.45  pd=12    ps=12
xfeed_cascode     pbias          cascode_gate feed_drain vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78  ps=3.78
* 20 uA PMOS reference, low Vth leaves the feed cascode headroom at ss
xpmos_diode       pbias          pbias        vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=15  l=2    nf=3
+ ad=2.9   as=2.9   pd=19    ps=19

* ============================================================================
* Main Gilbert cell
* ============================================================================

* 1.0 mA tail, 50 times the reference
xmain_tail        tail_main      ibias        vss vss    sky130_fd_pr__nfet_01v8     w=500 l=1    nf=100
+ ad=72.5  as=72.5  pd=600   ps=600
* 0.5 mA a side, low Vth keeps vcm_rf clear of the supply
xin_p             drain_p        rf_p         tail_main vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8   as=5.8   pd=50    ps=50
xin_n             drain_n        rf_n         tail_main vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8   as=5.8   pd=50    ps=50

* 0.56 mA bleed a side, 86 % of the main and auxiliary drain current, so the
* quad carries 45 uA a device at the LO crossing and bb stays high at ss
xbleed_p          drain_p        pbias        vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=420 l=2    nf=84
+ ad=60.9  as=60.9  pd=504   ps=504
xbleed_n          drain_n        pbias        vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=420 l=2    nf=84
+ ad=60.9  as=60.9  pd=504   ps=504

* switching quad, wide for a sharp switch
xquad_pp          out_n          lo_gate_p    drain_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+ ad=2.32  as=2.32  pd=20    ps=20
xquad_pn          out_p          lo_gate_n    drain_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+ ad=2.32  as=2.32  pd=20    ps=20
xquad_np          out_p          lo_gate_p    drain_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+ ad=2.32  as=2.32  pd=20    ps=20
xquad_nn          out_n          lo_gate_n    drain_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+ ad=2.32  as=2.32  pd=20    ps=20

* ============================================================================
* Gain steering
* ============================================================================

* 0.3 mA steering tail, 15 times the PMOS reference
xsteer_tail       steer_common   pbias        vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=225 l=2    nf=45
+ ad=32.6  as=32.6  pd=270   ps=270

* light degeneration, full steering still takes over 80 % of the half range
xsteer_rp         steer_common   source_p     vss        sky130_fd_pr__res_high_po_2p85 l=0.5
xsteer_rn         steer_common   source_n     vss        sky130_fd_pr__res_high_po_2p85 l=0.5

* Low Vth, so the DAC window at 0.1 to 0.5 V leaves tail headroom. The bodies
* go to vdd to lift steer_common and keep the pair drains saturated.
xsteer_p          steer_cross    gain_p       source_p vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32
+ ad=23.2  as=23.2  pd=200   ps=200
xsteer_n          steer_phase    gain_n       source_n vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32
+ ad=23.2  as=23.2  pd=200   ps=200

* 1:1 mirrors of the steered currents, low Vth keeps the pair saturated
xphase_diode      steer_phase    steer_phase  vss vss    sky130_fd_pr__nfet_01v8_lvt w=50  l=0.5  nf=10
+ ad=7.25  as=7.25  pd=60    ps=60
xphase_tail       tail_phase     steer_phase  vss vss    sky130_fd_pr__nfet_01v8_lvt w=50  l=0.5  nf=10
+ ad=7.25  as=7.25  pd=60    ps=60
xcross_diode      steer_cross    steer_cross  vss vss    sky130_fd_pr__nfet_01v8_lvt w=50  l=0.5  nf=10
+ ad=7.25  as=7.25  pd=60    ps=60
xcross_tail       tail_cross     steer_cross  vss vss    sky130_fd_pr__nfet_01v8_lvt w=50  l=0.5  nf=10
+ ad=7.25  as=7.25  pd=60    ps=60

* Auxiliary pairs, in phase and cross-coupled. At 0.3 of the main current
* they are drawn wider than the main density for more gm, which sets the
* trim range.
xaux_pp           drain_p        rf_p         tail_phase vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=5
+ ad=3.63  as=3.63  pd=30    ps=30
xaux_pn           drain_n        rf_n         tail_phase vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=5
+ ad=3.63  as=3.63  pd=30    ps=30
xaux_cp           drain_n        rf_p         tail_cross vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=5
+ ad=3.63  as=3.63  pd=30    ps=30
xaux_cn           drain_p        rf_n         tail_cross vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=5
+ ad=3.63  as=3.63  pd=30    ps=30

* ============================================================================
* LO common mode replica and coupling
* ============================================================================

* The replica current returns through the main tail, so the replica input
* devices see the real tail node and the resistor adds the margin above the
* input-pair Vdsat. The main pair loses 13 uA to it.

* The replica source has only 0.25 V of Vsd under lo_cm at ss. It gets its
* own wide, long PMOS reference so that it stays saturated there.
xrep_feed         rep_feed_drain ibias        vss vss    sky130_fd_pr__nfet_01v8     w=10  l=1    nf=2
+ ad=1.45  as=1.45  pd=12    ps=12
xrep_feed_cascode rep_gate       cascode_gate rep_feed_drain vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78  ps=3.78
xrep_diode        rep_gate       rep_gate     vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=60  l=4    nf=3
+ ad=8.7   as=8.7   pd=64    ps=64
* 13.3 uA, two of the reference's three fingers
xrep_source       lo_cm          rep_gate     vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=40  l=4    nf=2
+ ad=5.8   as=5.8   pd=42    ps=42

* quad density at the LO crossing
xrep_quad         lo_cm          lo_cm        rep_mid vss sky130_fd_pr__nfet_01v8_lvt w=4.7 l=0.15 nf=1
+ ad=1.363 as=1.363 pd=9.98  ps=9.98
* margin above Vdsat of the input pair
xrep_margin       rep_mid        rep_drain    vss        sky130_fd_pr__res_high_po_0p35 l=11.3
* a third of the input density, so it sits in triode
xrep_in_p         rep_drain      rf_p         tail_main vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78  ps=3.78
xrep_in_n         rep_drain      rf_n         tail_main vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78  ps=3.78

* LO coupling, 450 fF against about 60 fF of quad gate
xlo_cap_p         lo_p           lo_gate_p               sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xlo_cap_n         lo_n           lo_gate_n               sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 50 kOhm, corner near 7 MHz with the coupling caps
xlo_bias_p        lo_cm          lo_gate_p    vss        sky130_fd_pr__res_high_po_0p35 l=49
xlo_bias_n        lo_cm          lo_gate_n    vss        sky130_fd_pr__res_high_po_0p35 l=49

* ============================================================================
* Wire loads and MIM bottom plates
* ============================================================================

* Floorplan sketch, about 180 x 120 um: bleed pair along the top, input pair
* and quad in the centre, main tail below them, steering and auxiliary pairs
* on the right, LO coupling and replica on the left. Each wire is its route
* length at 0.1 fF/um on metal 2 or 3. These go when the block is drawn.
cwire_drain_p     drain_p        vss  12f   $ 120 um, bleed to quad, input and auxiliary drains
cwire_drain_n     drain_n        vss  12f   $ 120 um
cwire_tail        tail_main      vss  6f    $ 60 um, tail to input pair and replica
cwire_gate_p      lo_gate_p      vss  5f    $ 50 um, coupling cap to two quad gates
cwire_gate_n      lo_gate_n      vss  5f    $ 50 um
cwire_out_p       out_p          vss  4f    $ 40 um, quad drains to the block edge
cwire_out_n       out_n          vss  4f    $ 40 um
cwire_phase       tail_phase     vss  4f    $ 40 um, steering mirror to auxiliary pairs
cwire_cross       tail_cross     vss  4f    $ 40 um
cwire_common      steer_common   vss  3f    $ 30 um
cwire_pbias       pbias          vss  20f   $ 200 um, along both bleeds and the steering tail
cwire_ibias       ibias          vss  8f    $ 80 um, reference to the main tail
cwire_lo_cm       lo_cm          vss  6f    $ 60 um

* Bottom plates on metal 3 at 12.4 aF/um2 and 41 aF/um of edge, from the
* PDK's extraction rules, 5.2 fF for 15 x 15 um
cplate_p          lo_gate_p      vss  5.2f
cplate_n          lo_gate_n      vss  5.2f

.ends ifmix
