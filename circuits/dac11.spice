* ----------------------------------------------------------------------------
* dac11.spice
* Two-stage 11-bit resistor and MOSFET string DAC
* ----------------------------------------------------------------------------

.subckt dac11 vdd vss
+ select14 select13 select12 select11 select10 select9 select8 select7 select6 select5 select4 select3 select2 select1 select0
+ select_b14 select_b13 select_b12 select_b11 select_b10 select_b9 select_b8 select_b7 select_b6 select_b5 select_b4 select_b3 select_b2 select_b1 select_b0
+ top bottom out mid

* -------------------------------------------------------------- coarse string
* 500 ohm a segment for 25 uA over 0.4 V, 5.73 um wide for match
xr0  bottom tap1  vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr1  tap1   tap2  vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr2  tap2   tap3  vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr3  tap3   tap4  vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr4  tap4   tap5  vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr5  tap5   tap6  vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr6  tap6   tap7  vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr7  tap7   tap8  vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr8  tap8   tap9  vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr9  tap9   tap10 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr10 tap10  tap11 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr11 tap11  tap12 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr12 tap12  tap13 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr13 tap13  tap14 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr14 tap14  tap15 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr15 tap15  mid   vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr16 mid    tap17 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr17 tap17  tap18 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr18 tap18  tap19 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr19 tap19  tap20 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr20 tap20  tap21 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr21 tap21  tap22 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr22 tap22  tap23 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr23 tap23  tap24 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr24 tap24  tap25 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr25 tap25  tap26 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr26 tap26  tap27 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr27 tap27  tap28 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr28 tap28  tap29 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr29 tap29  tap30 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr30 tap30  tap31 vss sky130_fd_pr__res_high_po_5p73 l=7.5
xr31 tap31  top   vss sky130_fd_pr__res_high_po_5p73 l=7.5

* -------------------------------------------------------------- even tap tree
* level 1, select10, lvt 28/0.15 keeps the path near a fifth of a unit
xeven1_0  bottom select_b10 even1_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_1  tap2   select10   even1_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_2  tap4   select_b10 even1_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_3  tap6   select10   even1_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_4  tap8   select_b10 even1_2 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_5  tap10  select10   even1_2 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_6  tap12  select_b10 even1_3 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_7  tap14  select10   even1_3 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_8  mid    select_b10 even1_4 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_9  tap18  select10   even1_4 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_10 tap20  select_b10 even1_5 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_11 tap22  select10   even1_5 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_12 tap24  select_b10 even1_6 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_13 tap26  select10   even1_6 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_14 tap28  select_b10 even1_7 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven1_15 tap30  select10   even1_7 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
* level 2, select11
xeven2_0 even1_0 select_b11 even2_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven2_1 even1_1 select11   even2_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven2_2 even1_2 select_b11 even2_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven2_3 even1_3 select11   even2_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven2_4 even1_4 select_b11 even2_2 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven2_5 even1_5 select11   even2_2 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven2_6 even1_6 select_b11 even2_3 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven2_7 even1_7 select11   even2_3 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
* level 3, select12
xeven3_0 even2_0 select_b12 even3_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven3_1 even2_1 select12   even3_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven3_2 even2_2 select_b12 even3_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven3_3 even2_3 select12   even3_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
* level 4, select13
xeven4_0 even3_0 select_b13 even_low vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven4_1 even3_1 select13   even_low vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
* top level, select14 picks tap 32
xeven5_0 even_low select_b14 even vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xeven5_1 top      select14   even vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58

* --------------------------------------------------------------- odd tap tree
* level 1, select6, lvt 28/0.15 keeps the path near a fifth of a unit
xodd1_0  tap1  select_b6 odd1_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_1  tap3  select6   odd1_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_2  tap5  select_b6 odd1_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_3  tap7  select6   odd1_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_4  tap9  select_b6 odd1_2 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_5  tap11 select6   odd1_2 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_6  tap13 select_b6 odd1_3 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_7  tap15 select6   odd1_3 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_8  tap17 select_b6 odd1_4 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_9  tap19 select6   odd1_4 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_10 tap21 select_b6 odd1_5 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_11 tap23 select6   odd1_5 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_12 tap25 select_b6 odd1_6 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_13 tap27 select6   odd1_6 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_14 tap29 select_b6 odd1_7 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd1_15 tap31 select6   odd1_7 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
* level 2, select7
xodd2_0 odd1_0 select_b7 odd2_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd2_1 odd1_1 select7   odd2_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd2_2 odd1_2 select_b7 odd2_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd2_3 odd1_3 select7   odd2_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd2_4 odd1_4 select_b7 odd2_2 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd2_5 odd1_5 select7   odd2_2 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd2_6 odd1_6 select_b7 odd2_3 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd2_7 odd1_7 select7   odd2_3 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
* level 3, select8
xodd3_0 odd2_0 select_b8 odd3_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd3_1 odd2_1 select8   odd3_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd3_2 odd2_2 select_b8 odd3_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd3_3 odd2_3 select8   odd3_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
* level 4, select9
xodd4_0 odd3_0 select_b9 odd vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xodd4_1 odd3_1 select9   odd vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58

* ---------------------------------------------------------------- fine string
* The end devices are made smaller than half a unit by the tap path and half
* a segment, so that the step across a segment edge stays close to one LSB.
* Both are lvt triode devices like the paths and track them over corners.
* even end 17.5/0.15, about 55 ohm
xend_even even vdd fine0 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 nf=2 ad=2.537 as=2.537 pd=18.08 ps=18.08
* lvt triode units 1.15/0.15, about 0.8 kohm, short L for a fast string
xunit1  fine0  vdd fine1  vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit2  fine1  vdd fine2  vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit3  fine2  vdd fine3  vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit4  fine3  vdd fine4  vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit5  fine4  vdd fine5  vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit6  fine5  vdd fine6  vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit7  fine6  vdd fine7  vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit8  fine7  vdd fine8  vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit9  fine8  vdd fine9  vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit10 fine9  vdd fine10 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit11 fine10 vdd fine11 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit12 fine11 vdd fine12 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit13 fine12 vdd fine13 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit14 fine13 vdd fine14 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit15 fine14 vdd fine15 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit16 fine15 vdd fine16 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit17 fine16 vdd fine17 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit18 fine17 vdd fine18 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit19 fine18 vdd fine19 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit20 fine19 vdd fine20 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit21 fine20 vdd fine21 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit22 fine21 vdd fine22 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit23 fine22 vdd fine23 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit24 fine23 vdd fine24 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit25 fine24 vdd fine25 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit26 fine25 vdd fine26 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit27 fine26 vdd fine27 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit28 fine27 vdd fine28 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit29 fine28 vdd fine29 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit30 fine29 vdd fine30 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit31 fine30 vdd fine31 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit32 fine31 vdd fine32 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit33 fine32 vdd fine33 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit34 fine33 vdd fine34 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit35 fine34 vdd fine35 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit36 fine35 vdd fine36 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit37 fine36 vdd fine37 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit38 fine37 vdd fine38 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit39 fine38 vdd fine39 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit40 fine39 vdd fine40 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit41 fine40 vdd fine41 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit42 fine41 vdd fine42 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit43 fine42 vdd fine43 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit44 fine43 vdd fine44 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit45 fine44 vdd fine45 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit46 fine45 vdd fine46 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit47 fine46 vdd fine47 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit48 fine47 vdd fine48 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit49 fine48 vdd fine49 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit50 fine49 vdd fine50 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit51 fine50 vdd fine51 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit52 fine51 vdd fine52 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit53 fine52 vdd fine53 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit54 fine53 vdd fine54 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit55 fine54 vdd fine55 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit56 fine55 vdd fine56 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit57 fine56 vdd fine57 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit58 fine57 vdd fine58 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit59 fine58 vdd fine59 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit60 fine59 vdd fine60 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit61 fine60 vdd fine61 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit62 fine61 vdd fine62 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xunit63 fine62 vdd fine63 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* odd end 11/0.15, about 85 ohm
xend_odd fine63 vdd odd vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=1.595 pd=11.58 ps=11.58

* ------------------------------------------------------------------ fine tree
* The first two levels stay narrow because their junctions load the fine
* string, and the upper levels are wider for low series resistance.
* level 1, select0, lvt 1/0.15, no DC current
xfine1_0  fine0  select_b0 fine1_0  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_1  fine1  select0   fine1_0  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_2  fine2  select_b0 fine1_1  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_3  fine3  select0   fine1_1  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_4  fine4  select_b0 fine1_2  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_5  fine5  select0   fine1_2  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_6  fine6  select_b0 fine1_3  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_7  fine7  select0   fine1_3  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_8  fine8  select_b0 fine1_4  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_9  fine9  select0   fine1_4  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_10 fine10 select_b0 fine1_5  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_11 fine11 select0   fine1_5  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_12 fine12 select_b0 fine1_6  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_13 fine13 select0   fine1_6  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_14 fine14 select_b0 fine1_7  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_15 fine15 select0   fine1_7  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_16 fine16 select_b0 fine1_8  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_17 fine17 select0   fine1_8  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_18 fine18 select_b0 fine1_9  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_19 fine19 select0   fine1_9  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_20 fine20 select_b0 fine1_10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_21 fine21 select0   fine1_10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_22 fine22 select_b0 fine1_11 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_23 fine23 select0   fine1_11 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_24 fine24 select_b0 fine1_12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_25 fine25 select0   fine1_12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_26 fine26 select_b0 fine1_13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_27 fine27 select0   fine1_13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_28 fine28 select_b0 fine1_14 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_29 fine29 select0   fine1_14 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_30 fine30 select_b0 fine1_15 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_31 fine31 select0   fine1_15 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_32 fine32 select_b0 fine1_16 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_33 fine33 select0   fine1_16 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_34 fine34 select_b0 fine1_17 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_35 fine35 select0   fine1_17 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_36 fine36 select_b0 fine1_18 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_37 fine37 select0   fine1_18 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_38 fine38 select_b0 fine1_19 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_39 fine39 select0   fine1_19 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_40 fine40 select_b0 fine1_20 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_41 fine41 select0   fine1_20 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_42 fine42 select_b0 fine1_21 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_43 fine43 select0   fine1_21 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_44 fine44 select_b0 fine1_22 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_45 fine45 select0   fine1_22 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_46 fine46 select_b0 fine1_23 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_47 fine47 select0   fine1_23 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_48 fine48 select_b0 fine1_24 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_49 fine49 select0   fine1_24 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_50 fine50 select_b0 fine1_25 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_51 fine51 select0   fine1_25 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_52 fine52 select_b0 fine1_26 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_53 fine53 select0   fine1_26 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_54 fine54 select_b0 fine1_27 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_55 fine55 select0   fine1_27 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_56 fine56 select_b0 fine1_28 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_57 fine57 select0   fine1_28 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_58 fine58 select_b0 fine1_29 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_59 fine59 select0   fine1_29 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_60 fine60 select_b0 fine1_30 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_61 fine61 select0   fine1_30 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_62 fine62 select_b0 fine1_31 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine1_63 fine63 select0   fine1_31 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 2, select1, lvt 1/0.15
xfine2_0  fine1_0  select_b1 fine2_0  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_1  fine1_1  select1   fine2_0  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_2  fine1_2  select_b1 fine2_1  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_3  fine1_3  select1   fine2_1  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_4  fine1_4  select_b1 fine2_2  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_5  fine1_5  select1   fine2_2  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_6  fine1_6  select_b1 fine2_3  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_7  fine1_7  select1   fine2_3  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_8  fine1_8  select_b1 fine2_4  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_9  fine1_9  select1   fine2_4  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_10 fine1_10 select_b1 fine2_5  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_11 fine1_11 select1   fine2_5  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_12 fine1_12 select_b1 fine2_6  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_13 fine1_13 select1   fine2_6  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_14 fine1_14 select_b1 fine2_7  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_15 fine1_15 select1   fine2_7  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_16 fine1_16 select_b1 fine2_8  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_17 fine1_17 select1   fine2_8  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_18 fine1_18 select_b1 fine2_9  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_19 fine1_19 select1   fine2_9  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_20 fine1_20 select_b1 fine2_10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_21 fine1_21 select1   fine2_10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_22 fine1_22 select_b1 fine2_11 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_23 fine1_23 select1   fine2_11 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_24 fine1_24 select_b1 fine2_12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_25 fine1_25 select1   fine2_12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_26 fine1_26 select_b1 fine2_13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_27 fine1_27 select1   fine2_13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_28 fine1_28 select_b1 fine2_14 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_29 fine1_29 select1   fine2_14 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_30 fine1_30 select_b1 fine2_15 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine2_31 fine1_31 select1   fine2_15 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 3, select2, lvt 2/0.15
xfine3_0  fine2_0  select_b2 fine3_0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_1  fine2_1  select2   fine3_0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_2  fine2_2  select_b2 fine3_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_3  fine2_3  select2   fine3_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_4  fine2_4  select_b2 fine3_2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_5  fine2_5  select2   fine3_2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_6  fine2_6  select_b2 fine3_3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_7  fine2_7  select2   fine3_3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_8  fine2_8  select_b2 fine3_4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_9  fine2_9  select2   fine3_4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_10 fine2_10 select_b2 fine3_5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_11 fine2_11 select2   fine3_5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_12 fine2_12 select_b2 fine3_6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_13 fine2_13 select2   fine3_6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_14 fine2_14 select_b2 fine3_7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine3_15 fine2_15 select2   fine3_7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level 4, select3, lvt 4/0.15
xfine4_0 fine3_0 select_b3 fine4_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfine4_1 fine3_1 select3   fine4_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfine4_2 fine3_2 select_b3 fine4_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfine4_3 fine3_3 select3   fine4_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfine4_4 fine3_4 select_b3 fine4_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfine4_5 fine3_5 select3   fine4_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfine4_6 fine3_6 select_b3 fine4_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfine4_7 fine3_7 select3   fine4_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level 5, select4, lvt 4/0.15
xfine5_0 fine4_0 select_b4 fine5_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfine5_1 fine4_1 select4   fine5_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfine5_2 fine4_2 select_b4 fine5_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfine5_3 fine4_3 select4   fine5_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level 6, select5, lvt 4/0.15
xfine6_0 fine5_0 select_b5 out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfine6_1 fine5_1 select5   out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- wire loads
* Estimated from a floorplan sketch at 0.1 fF/um on metal 2 and 3. The
* coarse string is a column at a 10 um pitch (330 um) with the even and odd
* trees in columns beside it, and the fine string is a row at a 2.5 um pitch
* (160 um) with its tree below. Nets under 10 um are left out.
* taps to their first switches, 20 um
cwire_bottom    bottom    vss 2f
cwire_tap1      tap1      vss 2f
cwire_tap2      tap2      vss 2f
cwire_tap3      tap3      vss 2f
cwire_tap4      tap4      vss 2f
cwire_tap5      tap5      vss 2f
cwire_tap6      tap6      vss 2f
cwire_tap7      tap7      vss 2f
cwire_tap8      tap8      vss 2f
cwire_tap9      tap9      vss 2f
cwire_tap10     tap10     vss 2f
cwire_tap11     tap11     vss 2f
cwire_tap12     tap12     vss 2f
cwire_tap13     tap13     vss 2f
cwire_tap14     tap14     vss 2f
cwire_tap15     tap15     vss 2f
cwire_tap17     tap17     vss 2f
cwire_tap18     tap18     vss 2f
cwire_tap19     tap19     vss 2f
cwire_tap20     tap20     vss 2f
cwire_tap21     tap21     vss 2f
cwire_tap22     tap22     vss 2f
cwire_tap23     tap23     vss 2f
cwire_tap24     tap24     vss 2f
cwire_tap25     tap25     vss 2f
cwire_tap26     tap26     vss 2f
cwire_tap27     tap27     vss 2f
cwire_tap28     tap28     vss 2f
cwire_tap29     tap29     vss 2f
cwire_tap30     tap30     vss 2f
cwire_tap31     tap31     vss 2f
cwire_top       top       vss 2f
* even tree, 40 to 320 um along the column, then 60 um to the fine string
cwire_even1_0   even1_0   vss 4f
cwire_even1_1   even1_1   vss 4f
cwire_even1_2   even1_2   vss 4f
cwire_even1_3   even1_3   vss 4f
cwire_even1_4   even1_4   vss 4f
cwire_even1_5   even1_5   vss 4f
cwire_even1_6   even1_6   vss 4f
cwire_even1_7   even1_7   vss 4f
cwire_even2_0   even2_0   vss 8f
cwire_even2_1   even2_1   vss 8f
cwire_even2_2   even2_2   vss 8f
cwire_even2_3   even2_3   vss 8f
cwire_even3_0   even3_0   vss 16f
cwire_even3_1   even3_1   vss 16f
cwire_even_low  even_low  vss 32f
cwire_even      even      vss 6f
* odd tree, 40 to 160 um along the column, then 60 um to the fine string
cwire_odd1_0    odd1_0    vss 4f
cwire_odd1_1    odd1_1    vss 4f
cwire_odd1_2    odd1_2    vss 4f
cwire_odd1_3    odd1_3    vss 4f
cwire_odd1_4    odd1_4    vss 4f
cwire_odd1_5    odd1_5    vss 4f
cwire_odd1_6    odd1_6    vss 4f
cwire_odd1_7    odd1_7    vss 4f
cwire_odd2_0    odd2_0    vss 8f
cwire_odd2_1    odd2_1    vss 8f
cwire_odd2_2    odd2_2    vss 8f
cwire_odd2_3    odd2_3    vss 8f
cwire_odd3_0    odd3_0    vss 16f
cwire_odd3_1    odd3_1    vss 16f
cwire_odd       odd       vss 22f
* fine tree, 10 to 80 um along the row, out and mid to the cell edge
cwire_fine2_0   fine2_0   vss 1f
cwire_fine2_1   fine2_1   vss 1f
cwire_fine2_2   fine2_2   vss 1f
cwire_fine2_3   fine2_3   vss 1f
cwire_fine2_4   fine2_4   vss 1f
cwire_fine2_5   fine2_5   vss 1f
cwire_fine2_6   fine2_6   vss 1f
cwire_fine2_7   fine2_7   vss 1f
cwire_fine2_8   fine2_8   vss 1f
cwire_fine2_9   fine2_9   vss 1f
cwire_fine2_10  fine2_10  vss 1f
cwire_fine2_11  fine2_11  vss 1f
cwire_fine2_12  fine2_12  vss 1f
cwire_fine2_13  fine2_13  vss 1f
cwire_fine2_14  fine2_14  vss 1f
cwire_fine2_15  fine2_15  vss 1f
cwire_fine3_0   fine3_0   vss 2f
cwire_fine3_1   fine3_1   vss 2f
cwire_fine3_2   fine3_2   vss 2f
cwire_fine3_3   fine3_3   vss 2f
cwire_fine3_4   fine3_4   vss 2f
cwire_fine3_5   fine3_5   vss 2f
cwire_fine3_6   fine3_6   vss 2f
cwire_fine3_7   fine3_7   vss 2f
cwire_fine4_0   fine4_0   vss 4f
cwire_fine4_1   fine4_1   vss 4f
cwire_fine4_2   fine4_2   vss 4f
cwire_fine4_3   fine4_3   vss 4f
cwire_fine5_0   fine5_0   vss 8f
cwire_fine5_1   fine5_1   vss 8f
cwire_out       out       vss 8f
* centre tap, 100 um to the pin
cwire_mid       mid       vss 10f

.ends dac11
