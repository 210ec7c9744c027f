* ----------------------------------------------------------------------------
* regmix.spice
* Chopped Gilbert regressor mixer with power-down
* ----------------------------------------------------------------------------

.subckt regmix vdd vss rf_p rf_n lo_p lo_n chop chop_b enable out_p out_n ibias

* ============================================================================
* Bias and power-down
* ============================================================================

* 20 uA reference
xbias_diode  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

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

* 1:1 copy feeding the PMOS reference
xpmos_feed   pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* 20 uA PMOS reference for the replica source
xpmos_diode  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 nf=3
+ ad=2.9 as=2.9 pd=19 ps=19

* ============================================================================
* Gilbert cell
* ============================================================================

* 0.25 mA tail, 12.5 times the reference
xtail        tail nbias vss vss sky130_fd_pr__nfet_01v8 w=62.5 l=1 nf=12
+ ad=9.06 as=9.06 pd=75 ps=75
* 0.125 mA a side, the ifmix input density so the tail sits alike
xin_p        drain_p rf_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=1.45 pd=12.5 ps=12.5
xin_n        drain_n rf_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=1.45 pd=12.5 ps=12.5

* Switching quad at half the ifmix width, so D3, which drives two of these,
* sees the load of one ifmix LO port, as D1 and D2 do.
xquad_pp     out_n gate_p drain_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=10 ps=10
xquad_pn     out_p gate_n drain_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=10 ps=10
xquad_np     out_p gate_p drain_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=10 ps=10
xquad_nn     out_n gate_n drain_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=10 ps=10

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

* 13 uA replica current
xrep_source  lo_cm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=1.45 pd=12.9 ps=12.9
* quad density at the LO crossing, half the ifmix replica with the quad
xrep_quad    lo_cm lo_cm rep_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 nf=1
+ ad=0.493 as=0.493 pd=3.98 ps=3.98
* margin above Vdsat of the input pair
xrep_margin  rep_mid rep_drain vss sky130_fd_pr__res_high_po_0p35 l=11.3
* a third of the input density, so it sits in triode
xrep_in_p    rep_drain rf_p tail vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
xrep_in_n    rep_drain rf_n tail vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78

* LO coupling at half the ifmix area, for the same divider into half the quad
xlo_cap_p    lo_p coupled_p sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
xlo_cap_n    lo_n coupled_n sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
xlo_bias_p   lo_cm coupled_p vss sky130_fd_pr__res_high_po_0p35 l=49
xlo_bias_n   lo_cm coupled_n vss sky130_fd_pr__res_high_po_0p35 l=49

* The swap is PMOS only, with low Vth. The LO common mode sits near 1.2 to
* 1.4 V, where an NMOS switch would barely turn on.
* half width with the quad, the same time constant into its gates
xswap_pp     coupled_p chop   gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xswap_nn     coupled_n chop   gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xswap_pn     coupled_p chop_b gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xswap_np     coupled_n chop_b gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends regmix
