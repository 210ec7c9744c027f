* ----------------------------------------------------------------------------
* bias.spice
* Reference mirrors, replica common modes and DAC string ends
* ----------------------------------------------------------------------------

.subckt bias vdd vss iref ib_mix_i ib_mix_q ib_delay_1 ib_delay_2 ib_delay_3 ib_reg_1 ib_reg_2
+ vcm_rf_i vcm_rf_q vcm_aa_e vcm_aa_1 vcm_aa_2 dac_top_phase dac_bottom_phase dac_top_gain
+ dac_bottom_gain dac_top_offset dac_bottom_offset

* ============================================================================
* Reference
* ============================================================================

* Cascode gate from a low-Vth diode on 20 kOhm, fed from vdd. It takes
* nothing from the mirrors, so it needs no start-up.
xcas_top      vdd          cascode_gate vss        sky130_fd_pr__res_high_po_0p35 l=48
xcas_diode    cascode_gate cascode_gate cascode_foot vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78  ps=3.78
xcas_foot     cascode_foot vss          vss        sky130_fd_pr__res_high_po_0p35 l=21

* 20 uA from the chip reference, diode-connected through its cascode
xref_cascode  iref         cascode_gate ref_drain  vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78  ps=3.78
* two 5 um fingers, since single-finger devices copy about 6 % off
xref_diode    ref_drain    iref         vss vss    sky130_fd_pr__nfet_01v8     w=10  l=1    nf=2
+ ad=1.45  as=1.45  pd=12    ps=12

* cascoded feed, at the reference diode's Vds
xref_copy     copy_drain   iref         vss vss    sky130_fd_pr__nfet_01v8     w=10  l=1    nf=2
+ ad=1.45  as=1.45  pd=12    ps=12
xcopy_cascode pref         cascode_gate copy_drain vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78  ps=3.78

* PMOS reference for every output, low Vth for headroom at ss, L 2 um for ro
xpref_diode   pref         pref         vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=8   l=2    nf=4
+ ad=1.16  as=1.16  pd=10.58 ps=10.58

* ============================================================================
* Bias currents, 20 uA into each consumer's diode
* ============================================================================

xout_mix_i   ib_mix_i   pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.58 ps=10.58
xout_mix_q   ib_mix_q   pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.58 ps=10.58
xout_delay_1 ib_delay_1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.58 ps=10.58
xout_delay_2 ib_delay_2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.58 ps=10.58
xout_delay_3 ib_delay_3 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.58 ps=10.58
xout_reg_1   ib_reg_1   pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.58 ps=10.58
xout_reg_2   ib_reg_2   pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.58 ps=10.58

* ============================================================================
* Mixer gate common mode
* ============================================================================
* A replica input device at the mixer's current density sits on 0.40 V of
* res_high_po, so the mixer tail drain lands near 0.40 V.

xrf_source_i vcm_rf_i pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.58 ps=10.58
* 20 uA at the input pair's 12.5 uA/um
xrf_rep_i    vcm_rf_i vcm_rf_i rf_foot_i vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
xrf_foot_i   rf_foot_i vss vss sky130_fd_pr__res_high_po_0p35 l=19
* a separate stack for Q keeps the two gate biases from coupling
xrf_source_q vcm_rf_q pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.58 ps=10.58
xrf_rep_q    vcm_rf_q vcm_rf_q rf_foot_q vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
xrf_foot_q   rf_foot_q vss vss sky130_fd_pr__res_high_po_0p35 l=19
* decoupling of the gate bias, 1.8 pF
xrf_cap_i    vcm_rf_i vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf_cap_q    vcm_rf_q vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ============================================================================
* Comparator input common mode, 0.45 V
* ============================================================================

xaa_source_e vcm_aa_e pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.58 ps=10.58
xaa_load_e   vcm_aa_e vss vss sky130_fd_pr__res_high_po_0p35 l=21.4
xaa_source_1 vcm_aa_1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.58 ps=10.58
xaa_load_1   vcm_aa_1 vss vss sky130_fd_pr__res_high_po_0p35 l=21.4
xaa_source_2 vcm_aa_2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.58 ps=10.58
xaa_load_2   vcm_aa_2 vss vss sky130_fd_pr__res_high_po_0p35 l=21.4

* ============================================================================
* DAC string ends
* ============================================================================
* 25 uA into each string top, the bottom on 0.10 V of res_high_po

xdac_source_phase  dac_top_phase  pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5
+ ad=1.45 as=1.45 pd=12.58 ps=12.58
xdac_foot_phase    dac_bottom_phase vss vss sky130_fd_pr__res_high_po_0p35 l=3.6
xdac_source_gain   dac_top_gain   pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5
+ ad=1.45 as=1.45 pd=12.58 ps=12.58
xdac_foot_gain     dac_bottom_gain vss vss sky130_fd_pr__res_high_po_0p35 l=3.6
xdac_source_offset dac_top_offset pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5
+ ad=1.45 as=1.45 pd=12.58 ps=12.58
xdac_foot_offset   dac_bottom_offset vss vss sky130_fd_pr__res_high_po_0p35 l=3.6

* ============================================================================
* Wire loads
* ============================================================================

* Floorplan sketch, about 120 x 60 um, the PMOS outputs in one row under
* pref. Each wire is its route length at 0.1 fF/um on metal 2 or 3. The
* decoupling MIMs have their bottom plates on vss.
cwire_pref    pref         vss  12f   $ 120 um along the output row
cwire_cascode cascode_gate vss  4f    $ 40 um
cwire_iref    iref         vss  3f    $ 30 um

.ends bias
