* ----------------------------------------------------------------------------
* bbload.spice
* Shared baseband load of the two IF mixers
* ----------------------------------------------------------------------------

.subckt bbload vdd vss out_p out_n

* ============================================================================
* Load and pole
* ============================================================================

* 1.6 kOhm a side, 0.18 mA from two mixers keeps bb above 1.05 V at ss
xload_p      vdd   out_p vss sky130_fd_pr__res_high_po_1p41 l=5.75
xload_n      vdd   out_n vss sky130_fd_pr__res_high_po_1p41 l=5.75

* The common-mode capacitors take the 2 LO ripple of the quad currents off
* bb. The differential pair is cut to 0.82 pF, split in two so that each side
* carries one bottom plate, to keep the 30 MHz pole.
* 1.5 pF a side
xcommon_p    out_p vss   sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcommon_n    out_n vss   sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
* 0.41 pF each way
xpole_p      out_p out_n sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
xpole_n      out_n out_p sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3

* ============================================================================
* Wire loads and MIM bottom plates
* ============================================================================

* Floorplan sketch, about 70 x 60 um, resistors beside the capacitors. The
* routes to the mixers and the antialias cell belong to the top level.
cwire_p      out_p vss   6f    $ 60 um, resistor to capacitors
cwire_n      out_n vss   6f    $ 60 um

* Bottom plates on metal 3 at 12.4 aF/um2 and 41 aF/um of edge, from the
* PDK's extraction rules. The common-mode capacitors have theirs on vss.
cplate_p     out_p vss   4.9f  $ 14.3 x 14.3 um, xpole_n
cplate_n     out_n vss   4.9f  $ 14.3 x 14.3 um, xpole_p

.ends bbload
