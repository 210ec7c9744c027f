* ----------------------------------------------------------------------------
* regmix.spice
* Chopped Gilbert regressor mixer with power-down
* ----------------------------------------------------------------------------

.subckt regmix vdd vss rf_p rf_n lo_p lo_n chop chop_b enable out_p out_n ibias

* ============================================================================
* Bias and power-down
* ============================================================================

* cascode gates at the input common mode, as in ifmix
xcm_p         rf_p       cascode_gate vss        sky130_fd_pr__res_high_po_0p35 l=108
xcm_n         rf_n       cascode_gate vss        sky130_fd_pr__res_high_po_0p35 l=108
xcm_cap       vss        cascode_gate vss vss    sky130_fd_pr__nfet_01v8     w=10  l=10   nf=1
+ ad=2.9   as=2.9   pd=20.58 ps=20.58

* 20 uA reference, diode-connected through its cascode
xbias_cascode ibias      cascode_gate bias_drain vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78  ps=3.78
xbias_diode   bias_drain ibias        vss vss    sky130_fd_pr__nfet_01v8     w=10  l=1    nf=2
+ ad=1.45  as=1.45  pd=12    ps=12

* enable inverter, minimum devices
xinv_n       enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_p       enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* pass and clamp on the mirror gate line, low Ron against its gate load
xgate_pass   nbias enable ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_clamp  nbias enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascoded feed of the PMOS reference
xpmos_feed    feed_drain nbias        vss vss    sky130_fd_pr__nfet_01v8     w=10  l=1    nf=2
+ ad=1.45  as=1.45  pd=12    ps=12
xfeed_cascode pbias      cascode_gate feed_drain vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78  ps=3.78
* 20 uA PMOS reference, wide and long so that the replica source stays
* saturated with 0.25 V of Vsd under lo_cm at ss
xpmos_diode   pbias      pbias        vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=120 l=4    nf=6
+ ad=17.4  as=17.4  pd=128   ps=128

* ============================================================================
* Gilbert cell
* ============================================================================

* 0.25 mA tail, 12.5 times the reference
xtail         tail       nbias        vss vss    sky130_fd_pr__nfet_01v8     w=125 l=1    nf=25
+ ad=18.1  as=18.1  pd=150   ps=150
* 0.125 mA a side, the ifmix input density so the tail sits alike
xin_p        drain_p rf_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=1.45 pd=12.5 ps=12.5
xin_n        drain_n rf_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=1.45 pd=12.5 ps=12.5

* Switching quad at a quarter of the ifmix width. With the small coupling
* capacitor and swap below, each LO port loads D3 with 18.7 fF against the
* ifmix port's 36.9 fF at 205 MHz and tt, so D3, which drives two, sees
* D2's load within 2 %.
xquad_pp     out_n gate_p drain_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xquad_pn     out_p gate_n drain_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xquad_np     out_p gate_p drain_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xquad_nn     out_n gate_n drain_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Load
* ============================================================================

* 3.2 kOhm a side, twice the bbload resistor for half its current
xload_p      vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=12.75
xload_n      vdd out_n vss sky130_fd_pr__res_high_po_1p41 l=12.75
* 0.78 pF across, half the bbload capacitor for the same pole
xpole        out_p out_n sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8

* ============================================================================
* LO common mode replica, coupling and polarity swap
* ============================================================================

* 13.3 uA, four of the reference's six fingers. The quarter-size quad lifts
* lo_cm, so the fingers are wide for a low Vdsat under it at ss.
xrep_source   lo_cm      pbias        vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=80  l=4    nf=4
+ ad=11.6  as=11.6  pd=84    ps=84
* quad density at the LO crossing
xrep_quad    lo_cm lo_cm rep_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 nf=1
+ ad=0.247 as=0.247 pd=2.28 ps=2.28
* margin above Vdsat of the input pair
xrep_margin  rep_mid rep_drain vss sky130_fd_pr__res_high_po_0p35 l=7
* a third of the input density, so it sits in triode
xrep_in_p    rep_drain rf_p tail vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
xrep_in_n    rep_drain rf_n tail vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78

* 72 fF, about three times the quad side, 74 % of the LO at the gates
xlo_cap_p    lo_p coupled_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xlo_cap_n    lo_n coupled_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xlo_bias_p   lo_cm coupled_p vss sky130_fd_pr__res_high_po_0p35 l=49
xlo_bias_n   lo_cm coupled_n vss sky130_fd_pr__res_high_po_0p35 l=49

* The swap is PMOS only, with low Vth. The LO common mode sits near 1.2 to
* 1.4 V, where an NMOS switch would barely turn on.
* small against the quad gates, about 50 ps into them
xswap_pp     coupled_p chop   gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xswap_nn     coupled_n chop   gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xswap_pn     coupled_p chop_b gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xswap_np     coupled_n chop_b gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* ============================================================================
* Wire loads and MIM bottom plates
* ============================================================================

* Floorplan sketch, about 110 x 80 um: load and pole capacitor along the top,
* quad and swap in the centre, input pair and tail below, bias on the left.
* Each wire is its route length at 0.1 fF/um on metal 2 or 3.
cwire_drain_p drain_p    vss  6f    $ 60 um, input drains to the quad
cwire_drain_n drain_n    vss  6f    $ 60 um
cwire_tail    tail       vss  3f    $ 30 um
cwire_gate_p  gate_p     vss  2f    $ 20 um, swap to two quad gates
cwire_gate_n  gate_n     vss  2f    $ 20 um
cwire_out_p   out_p      vss  4f    $ 40 um, quad drains to the load
cwire_out_n   out_n      vss  4f    $ 40 um
cwire_nbias   nbias      vss  6f    $ 60 um, pass gate to the tail and feed
cwire_pbias   pbias      vss  3f    $ 30 um

* Bottom plates on metal 3 at 12.4 aF/um2 and 41 aF/um of edge, from the
* PDK's extraction rules
cplate_p      coupled_p  vss  1.4f  $ 6 x 6 um coupling cap
cplate_n      coupled_n  vss  1.4f
cplate_pole   out_n      vss  8.1f  $ 19.8 x 19.8 um pole cap

.ends regmix
