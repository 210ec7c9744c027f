* ----------------------------------------------------------------------------
* bbload.spice
* Shared baseband load of the two IF mixers
* ----------------------------------------------------------------------------

.subckt bbload vdd vss out_p out_n

* 1.6 kOhm a side, 0.25 mA from two mixers keeps bb above 1.05 V at ss
xload_p   vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=5.75
xload_n   vdd out_n vss sky130_fd_pr__res_high_po_1p41 l=5.75

* 1.57 pF across, pole near 30 MHz with the loads and quad drains
xpole     out_p out_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* estimated wire load
cwire_p   out_p vss 20f
cwire_n   out_n vss 20f

.ends bbload
