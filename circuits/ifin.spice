* ----------------------------------------------------------------------------
* ifin.spice
* AC coupling of one first-IF input onto vcm
* ----------------------------------------------------------------------------

.subckt ifin vdd vss in_p in_n out_p out_n vcm

* 2 pF, under 0.5 dB loss into the mixer gates
xcouple_p  in_p out_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcouple_n  in_n out_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* 20 kOhm, high-pass corner near 4 MHz with the coupling caps
xbias_p    vcm out_p vss sky130_fd_pr__res_high_po_0p35 l=19
xbias_n    vcm out_n vss sky130_fd_pr__res_high_po_0p35 l=19

.ends ifin
