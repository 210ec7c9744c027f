* ----------------------------------------------------------------------------
* antialias.spice
* Comparator input coupling and two-pole RC antialias filter
* ----------------------------------------------------------------------------

.subckt antialias vdd vss in_p in_n out_p out_n vcm

* ============================================================================
* Coupling onto vcm
* ============================================================================

* 10 pF, about 5x the ladder so the passband divider stays near -1.5 dB
xcc_p   in_p   cpl_p          sky130_fd_pr__cap_mim_m3_1     w=70 l=70
xcc_n   in_n   cpl_n          sky130_fd_pr__cap_mim_m3_1     w=70 l=70
* 100 kohm, high-pass corner near 0.16 MHz
xrb_p   cpl_p  vcm     vss    sky130_fd_pr__res_high_po_0p35 l=100
xrb_n   cpl_n  vcm     vss    sky130_fd_pr__res_high_po_0p35 l=100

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
