* ----------------------------------------------------------------------------
* antialias.spice
* Comparator input coupling and two-pole RC antialias filter
* ----------------------------------------------------------------------------

.subckt antialias vdd vss in_p in_n out_p out_n vcm settle

* ============================================================================
* Coupling onto vcm
* ============================================================================

* 10 pF, about 5x the ladder so the passband divider stays near -1.5 dB
xcc_p   in_p   cpl_p          sky130_fd_pr__cap_mim_m3_1     w=70 l=70
xcc_n   in_n   cpl_n          sky130_fd_pr__cap_mim_m3_1     w=70 l=70
* 100 kohm, high-pass corner near 0.16 MHz
xrb_p   cpl_p  vcm     vss    sky130_fd_pr__res_high_po_0p35 l=100
xrb_n   cpl_n  vcm     vss    sky130_fd_pr__res_high_po_0p35 l=100
* Start-up hold: while settle is high both coupled nodes sit on vcm, so a
* step at the input (a mixer powering up) charges the coupling in about
* 10 ns instead of decaying through the 1 us corner. NMOS alone, as vcm is
* near 0.45 V; 1/0.15 um gives about 0.8 kohm at ss and injects under 1 fC
* when it opens. Its drain and source both sit at vcm once settled, so it
* leaks nothing into the bias resistor.
xhold_p cpl_p  settle  vcm     vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n cpl_n  settle  vcm     vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Low-pass ladder
* ============================================================================

* The first section is kept at half the impedance of the second to limit
* loading, so its own corner sits near 30 MHz.
* 5.2 kohm
xr1_p   cpl_p  lp1_p   vss    sky130_fd_pr__res_high_po_0p69 l=10
xr1_n   cpl_n  lp1_n   vss    sky130_fd_pr__res_high_po_0p69 l=10
* 1 pF
xc1_p   lp1_p  vss            sky130_fd_pr__cap_mim_m3_1     w=22 l=22
xc1_n   lp1_n  vss            sky130_fd_pr__cap_mim_m3_1     w=22 l=22

* 10 kohm, corner near 16 MHz
xr2_p   lp1_p  out_p   vss    sky130_fd_pr__res_high_po_0p69 l=20
xr2_n   lp1_n  out_n   vss    sky130_fd_pr__res_high_po_0p69 l=20
* 1 pF, holds the comparator kickback
xc2_p   out_p  vss            sky130_fd_pr__cap_mim_m3_1     w=22 l=22
xc2_n   out_n  vss            sky130_fd_pr__cap_mim_m3_1     w=22 l=22

.ends antialias
