* ----------------------------------------------------------------------------
* strongarm.spice
* PMOS-input StrongARM comparator with trim pair and latch
* ----------------------------------------------------------------------------

.subckt strongarm vdd vss clk in_p in_n trim_p trim_n enable out

* ---------------------------------------------------------------- clock gate
* clock_b is low only while clk and enable are both high
* 0.84 um for a fast tail edge
xclock_pa clock_b clk    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclock_pb clock_b enable vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclock_na clock_b clk    clock_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclock_nb clock_s enable vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---------------------------------------------------------------- input stage
* tail switch, 8 um keeps tail near vdd at ss
xtail    tail    clock_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=10.32

* The input and trim bodies are tied to tail. With the body at vdd the body
* effect left the inputs near threshold at ss and doubled the trim gain.
* 16/1 um for an offset sigma near 4 mV
xinput_p integ_p in_p    tail tail sky130_fd_pr__pfet_01v8 w=16   l=1    nf=8 ad=2.32 as=2.32 pd=17   ps=17
xinput_n integ_n in_n    tail tail sky130_fd_pr__pfet_01v8 w=16   l=1    nf=8 ad=2.32 as=2.32 pd=17   ps=17
* trim pair, about 0.1 of the input gm for 20 mV at 0.2 V
xtrim_p  integ_p trim_p  tail tail sky130_fd_pr__pfet_01v8 w=0.56 l=0.8       ad=0.16 as=0.16 pd=1.7  ps=1.7
xtrim_n  integ_n trim_n  tail tail sky130_fd_pr__pfet_01v8 w=0.56 l=0.8       ad=0.16 as=0.16 pd=1.7  ps=1.7

* ---------------------------------------------------------------- regeneration
* vote_high rises when in_p is above in_n
* Low-Vth latch, so that at ss and -40 C a decision on 100 uV takes 4.4 ns
* against 12.8 ns with regular devices. L 0.3 and 0.35 um for match, their
* offset is divided by the input gain.
xcross_pp vote_low  vote_high integ_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_pn vote_high vote_low  integ_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_np vote_low  vote_high vss     vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_nn vote_high vote_low  vss     vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset pulls the vote nodes, both integration nodes and the tail to vss, so
* no decision starts from charge left by the last one. Equalised alone, the
* integration nodes held about 1 V through the cross PMOS, and the tail
* drained through the input pair, both for as long as the reset lasted.
* Minimum size, matched.
xreset_p  vote_low  clock_b   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreset_n  vote_high clock_b   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclear_p  integ_p   clock_b   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclear_n  integ_n   clock_b   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclear_t  tail      clock_b   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- output latch
* out = NOR(vote_low, out_b), 0.84 um for the series PMOS
xset_pa  set_s  vote_low  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xset_pb  out    out_b     set_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xset_na  out    vote_low  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xset_nb  out    out_b     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* out_b = NOT(enable AND (vote_high OR out)), so out is held low while disabled
* minimum size except the series devices
xhold_pe out_b  enable    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_pa hold_s vote_high vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_pb out_b  out       hold_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_na out_b  vote_high hold_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_nb out_b  out       hold_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_ne hold_d enable    vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends strongarm
