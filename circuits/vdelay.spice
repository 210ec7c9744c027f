* ----------------------------------------------------------------------------
* vdelay.spice
* LO2 variable-delay cell with steered fast and slow paths
* ----------------------------------------------------------------------------

.subckt vdelay vdd vss in_p in_n ctl_p ctl_n out_p out_n ibias

* ============================================================================
* Bias mirrors
* ============================================================================
* Every NMOS reference and its feed sits on a replica of the pair device it
* serves, so each reference drain follows the tail node it mirrors over
* supply and corner. A plain diode sat 0.5 V above the tails at ss.

* 20 uA reference, 2 um fingers at L 0.5 um
xbias_diode  ref_tail ibias    vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
* limiting-pair density at 20 uA
xbias_rep    ibias    mid_cm   ref_tail  vss  sky130_fd_pr__nfet_01v8     w=3.4  l=0.15 ad=0.99 as=0.99 pd=7.38  ps=7.38

* 1:1 feed of the PMOS reference, on the same replica
xpleg        pleg_tail ibias   vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xpleg_rep    pgate    mid_cm   pleg_tail vss  sky130_fd_pr__nfet_01v8     w=3.4  l=0.15 ad=0.99 as=0.99 pd=7.38  ps=7.38

* PMOS reference, 8 um fingers at L 2 um
xpdiode      pref_tail pgate   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
* Half-size copy of the steering path, one half on each control, so the
* reference drain sits at steer_common. At ff it runs out of drain room and
* the reference falls back to a plain diode, still within 0.1 V of the tail.
xprep_rp     pref_tail prep_p  vss            sky130_fd_pr__res_high_po_0p69 l=8.5
xprep_rn     pref_tail prep_n  vss            sky130_fd_pr__res_high_po_0p69 l=8.5
xprep_p      pgate    ctl_p    prep_p    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xprep_n      pgate    ctl_n    prep_n    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58

* ============================================================================
* Input coupling
* ============================================================================
* The gates are biased from the delay-stage common mode so that the fast and
* slow tails see the same Vds at every corner, which keeps the two path
* amplitudes matched.

* 0.5 pF, bottom plate on the driven side
xcin_p       gate_p   in_p                    sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xcin_n       gate_n   in_n                    sky130_fd_pr__cap_mim_m3_1  w=16 l=16
* 21 kohm, corner near 15 MHz
xrin_p       gate_p   mid_cm   vss            sky130_fd_pr__res_high_po_0p35 l=20
xrin_n       gate_n   mid_cm   vss            sky130_fd_pr__res_high_po_0p35 l=20

* ============================================================================
* Steered tail
* ============================================================================

* 40 uA, two fingers of xpdiode
xsteer_tail  steer_common pgate vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    nf=2 ad=2.32 as=2.32 pd=9.16  ps=9.16

* degeneration sets the steering range; l = 4.25 keeps one code under 0.1
* degree at ss on the extracted core (3 gave 0.106)
xrdeg_p      steer_common deg_p vss           sky130_fd_pr__res_high_po_0p69 l=4.25
xrdeg_n      steer_common deg_n vss           sky130_fd_pr__res_high_po_0p69 l=4.25

* lvt for gates down to 0.1 V, wide for weak inversion gm
xsteer_p     fast_diode ctl_p  deg_p     vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58
xsteer_n     slow_diode ctl_n  deg_n     vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58

* The steering diodes are lvt so that the PMOS drains stay low enough for
* saturation with a gate at 0.1 V. Each sits on a replica of its output pair.
xfast_diode  fast_ref fast_diode vss     vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
xfast_rep    fast_diode mid_cm fast_ref  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xslow_diode  slow_ref slow_diode vss     vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
xslow_rep    slow_diode mid_cm slow_ref  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ============================================================================
* Delay stage
* ============================================================================

* 140 uA, seven fingers of xbias_diode
xmid_tail    mid_tail ibias    vss       vss  sky130_fd_pr__nfet_01v8     w=14   l=0.5  nf=7 ad=2.03 as=2.03 pd=21    ps=21
* limiting pair, same size as the output pairs
xmid_p       mid_n    gate_p   mid_tail  vss  sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmid_n       mid_p    gate_n   mid_tail  vss  sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* first delay pole
xrmid_p      vdd      mid_p    vss            sky130_fd_pr__res_high_po_0p69 l=11
xrmid_n      vdd      mid_n    vss            sky130_fd_pr__res_high_po_0p69 l=11
* about 0.13 pF in inversion
xcmid_p      vss      mid_p    vss       vss  sky130_fd_pr__nfet_01v8     w=3.9  l=3.9 ad=1.13 as=1.13 pd=8.38 ps=8.38
xcmid_n      vss      mid_n    vss       vss  sky130_fd_pr__nfet_01v8     w=3.9  l=3.9 ad=1.13 as=1.13 pd=8.38 ps=8.38

* common-mode tap for the input gates
xrcm_p       mid_p    mid_cm   vss            sky130_fd_pr__res_high_po_0p35 l=40
xrcm_n       mid_n    mid_cm   vss            sky130_fd_pr__res_high_po_0p35 l=40

* second delay pole
xrdly_p      mid_p    dly_p    vss            sky130_fd_pr__res_high_po_0p35 l=14
xrdly_n      mid_n    dly_n    vss            sky130_fd_pr__res_high_po_0p35 l=14
* about 45 fF plus the slow pair gates
xcdly_p      vss      dly_p    vss       vss  sky130_fd_pr__nfet_01v8     w=2.3  l=2.3 ad=0.67 as=0.67 pd=5.18 ps=5.18
xcdly_n      vss      dly_n    vss       vss  sky130_fd_pr__nfet_01v8     w=2.3  l=2.3 ad=0.67 as=0.67 pd=5.18 ps=5.18

* ============================================================================
* Output pairs
* ============================================================================

* 120 uA each at mid control, six fingers of the steering diode
xfast_tail   fast_tail fast_diode vss    vss  sky130_fd_pr__nfet_01v8_lvt w=24   l=0.5  nf=6 ad=3.48 as=3.48 pd=30    ps=30
xslow_tail   slow_tail slow_diode vss    vss  sky130_fd_pr__nfet_01v8_lvt w=24   l=0.5  nf=6 ad=3.48 as=3.48 pd=30    ps=30

* low Vov so the pairs switch on a 0.4 V drive
xfast_p      out_n    gate_p   fast_tail vss  sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfast_n      out_p    gate_n   fast_tail vss  sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xslow_p      out_n    dly_p    slow_tail vss  sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xslow_n      out_p    dly_n    slow_tail vss  sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* shared load, about 3 kohm
xrout_p      vdd      out_p    vss            sky130_fd_pr__res_high_po_1p41 l=12
xrout_n      vdd      out_n    vss            sky130_fd_pr__res_high_po_1p41 l=12

.ends vdelay
