* ----------------------------------------------------------------------------
* vdelay.spice
* LO2 variable-delay cell with steered fast and slow paths
* ----------------------------------------------------------------------------

.subckt vdelay vdd vss in_p in_n ctl_p ctl_n out_p out_n ibias

* ============================================================================
* Bias mirrors
* ============================================================================

* 20 uA reference, L 0.5 um for match
xbias_diode  ibias    ibias    vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
* 1:1 leg into the PMOS diode
xpleg        pgate    ibias    vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
* lvt keeps pgate high enough for xpleg at ss, L 2 um for ro
xpdiode      pgate    pgate    vdd       vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================================
* Input coupling
* ============================================================================

* The gates are biased from the delay-stage common mode so that the fast and
* slow tails see the same Vds at every corner, which keeps the two path
* amplitudes matched.
* 0.5 pF, small loss against the gate load
xcin_p       in_p     gate_p                  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xcin_n       in_n     gate_n                  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
* 21 kohm, corner near 15 MHz
xrin_p       gate_p   mid_cm   vss            sky130_fd_pr__res_high_po_0p35 l=20
xrin_n       gate_n   mid_cm   vss            sky130_fd_pr__res_high_po_0p35 l=20

* ============================================================================
* Steered tail
* ============================================================================

* 40 uA, 2x xpdiode, Vdsat about 0.3 V at ss
xsteer_tail  steer_common pgate vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=2   nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

* degeneration sets the steering range near +-0.2 V
xrdeg_p      steer_common deg_p vss           sky130_fd_pr__res_high_po_0p69 l=2
xrdeg_n      steer_common deg_n vss           sky130_fd_pr__res_high_po_0p69 l=2

* lvt for gates down to 0.1 V, wide for weak inversion gm
xsteer_p     fast_diode ctl_p  deg_p     vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
xsteer_n     slow_diode ctl_n  deg_n     vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58

* The steering diodes are lvt so that the PMOS drains stay low enough for
* saturation with a gate at 0.1 V.
xfast_diode  fast_diode fast_diode vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslow_diode  slow_diode slow_diode vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Delay stage
* ============================================================================

* 140 uA, 7x xbias_diode
xmid_tail    mid_tail ibias    vss       vss  sky130_fd_pr__nfet_01v8     w=14   l=0.5 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16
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

* 5.5x the steering diode, about 120 uA each at mid control
xfast_tail   fast_tail fast_diode vss    vss  sky130_fd_pr__nfet_01v8_lvt w=22   l=0.5 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16
* 3 % larger than xfast_tail because the slow drive switches the pair less fully
xslow_tail   slow_tail slow_diode vss    vss  sky130_fd_pr__nfet_01v8_lvt w=22.6 l=0.5 nf=2 ad=3.28 as=3.28 pd=23.76 ps=23.76

* low Vov so the pairs switch on a 0.4 V drive
xfast_p      out_n    gate_p   fast_tail vss  sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfast_n      out_p    gate_n   fast_tail vss  sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xslow_p      out_n    dly_p    slow_tail vss  sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xslow_n      out_p    dly_n    slow_tail vss  sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* shared load, about 3 kohm
xrout_p      vdd      out_p    vss            sky130_fd_pr__res_high_po_1p41 l=12
xrout_n      vdd      out_n    vss            sky130_fd_pr__res_high_po_1p41 l=12

.ends vdelay
