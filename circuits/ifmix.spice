* ----------------------------------------------------------------------------
* ifmix.spice
* Gilbert IF mixer with tail-steered gain trim
* ----------------------------------------------------------------------------

.subckt ifmix vdd vss rf_p rf_n lo_p lo_n gain_p gain_n out_p out_n ibias

* ============================================================================
* Bias mirrors
* ============================================================================

* 20 uA reference, L 1 um to match the tails
xbias_diode  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1:1 copy feeding the PMOS reference
xpmos_feed   pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* 20 uA PMOS reference, L 1 um because the copies sit at lower Vsd
xpmos_diode  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 nf=3
+ ad=2.9 as=2.9 pd=19 ps=19

* ============================================================================
* Main Gilbert cell
* ============================================================================

* 1.0 mA tail, 50 times the reference, L 1 um as its drain sits near 0.4 V
xmain_tail   tail_main ibias vss vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50
+ ad=36.25 as=36.25 pd=300 ps=300
* 0.5 mA a side, low Vth keeps vcm_rf clear of the supply
xin_p        drain_p rf_p tail_main vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=5.8 pd=50 ps=50
xin_n        drain_n rf_n tail_main vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=5.8 pd=50 ps=50

* 0.5 mA bleed a side, 80 % of the main and auxiliary drain current
xbleed_p     drain_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=375 l=1 nf=75
+ ad=54.4 as=54.4 pd=450 ps=450
xbleed_n     drain_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=375 l=1 nf=75
+ ad=54.4 as=54.4 pd=450 ps=450

* switching quad, 62.5 uA a device at the LO crossing, wide for a sharp switch
xquad_pp     out_n lo_gate_p drain_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=20 ps=20
xquad_pn     out_p lo_gate_n drain_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=20 ps=20
xquad_np     out_p lo_gate_p drain_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=20 ps=20
xquad_nn     out_n lo_gate_n drain_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=20 ps=20

* ============================================================================
* Gain steering
* ============================================================================

* 0.3 mA steering tail, 15 times the PMOS reference
xsteer_tail  steer_common pbias vdd vdd sky130_fd_pr__pfet_01v8 w=225 l=1 nf=45
+ ad=32.6 as=32.6 pd=270 ps=270

* degeneration for a linear transfer over the DAC window
xsteer_rp    steer_common source_p vss sky130_fd_pr__res_high_po_2p85 l=1.2
xsteer_rn    steer_common source_n vss sky130_fd_pr__res_high_po_2p85 l=1.2

* Low Vth, so the DAC window at 0.1 to 0.5 V leaves tail headroom. The bodies
* go to vdd to lift steer_common and keep the pair drains saturated.
xsteer_p     steer_cross gain_p source_p vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32
+ ad=23.2 as=23.2 pd=200 ps=200
xsteer_n     steer_phase gain_n source_n vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32
+ ad=23.2 as=23.2 pd=200 ps=200

* 1:1 mirrors of the steered currents, low Vth keeps the pair saturated
xphase_diode steer_phase steer_phase vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=10
+ ad=7.25 as=7.25 pd=60 ps=60
xphase_tail  tail_phase steer_phase vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=10
+ ad=7.25 as=7.25 pd=60 ps=60
xcross_diode steer_cross steer_cross vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=10
+ ad=7.25 as=7.25 pd=60 ps=60
xcross_tail  tail_cross steer_cross vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=10
+ ad=7.25 as=7.25 pd=60 ps=60

* auxiliary pairs at 0.3 of the main width, in phase and cross-coupled
xaux_pp      drain_p rf_p tail_phase vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2
+ ad=1.74 as=1.74 pd=14.5 ps=14.5
xaux_pn      drain_n rf_n tail_phase vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2
+ ad=1.74 as=1.74 pd=14.5 ps=14.5
xaux_cp      drain_n rf_p tail_cross vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2
+ ad=1.74 as=1.74 pd=14.5 ps=14.5
xaux_cn      drain_p rf_n tail_cross vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2
+ ad=1.74 as=1.74 pd=14.5 ps=14.5

* ============================================================================
* LO common mode replica and coupling
* ============================================================================

* The replica current returns through the main tail, so the replica input
* devices see the real tail node and the resistor adds the margin above the
* input-pair Vdsat. The main pair loses 13 uA to it.

* 13 uA replica current
xrep_source  lo_cm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=1.45 pd=12.9 ps=12.9
* quad density at the LO crossing
xrep_quad    lo_cm lo_cm rep_mid vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 nf=1
+ ad=0.986 as=0.986 pd=7.38 ps=7.38
* margin above Vdsat of the input pair
xrep_margin  rep_mid rep_drain vss sky130_fd_pr__res_high_po_0p35 l=11.3
* a third of the input density, so it sits in triode
xrep_in_p    rep_drain rf_p tail_main vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
xrep_in_n    rep_drain rf_n tail_main vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78

* LO coupling, 450 fF against about 60 fF of quad gate
xlo_cap_p    lo_p lo_gate_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xlo_cap_n    lo_n lo_gate_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 50 kOhm, corner near 7 MHz with the coupling caps
xlo_bias_p   lo_cm lo_gate_p vss sky130_fd_pr__res_high_po_0p35 l=49
xlo_bias_n   lo_cm lo_gate_n vss sky130_fd_pr__res_high_po_0p35 l=49

.ends ifmix
