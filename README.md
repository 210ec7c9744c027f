# kolweave

kolweave is the second downconversion of a 2 GHz Weaver image-reject receiver
on SKY130 (sky130A). Quadrature first-IF signals near 205 MHz are mixed by
quadrature LO2 in two Gilbert mixers whose currents sum in one resistive load,
so the desired tone at 209 MHz lands at 4 MHz and its image at 211 MHz cancels.
A start-up sign-sign LMS engine trims the LO2 phase of the two paths, the gain
of the Q path and the error comparator's offset through three 11-bit DACs, so
that the image-rejection ratio (IRR) holds at every corner.

```
 if_i ──┬──────────────► IFMIX_I ◄── D1 ◄── lo2_i      (phase code, + sense)
        │                   │ current
        │                   ▼
        │                BBLOAD ───────────────────► bb_p/bb_n  (second IF)
        │                   ▲          └──► AA ──► CMP_E ◄── DAC_O (offset trim)
 if_q ──┼──┬───────────► IFMIX_Q ◄── D2 ◄── lo2_q   (phase code, − sense)
        │  │                ▲ gain trim ◄── DAC_G
        └──┼──► MX1 ──► AA ──► CMP_X1          D3 ◄── lo2_q  (dummy, control as D2)
           └──► MX2 ──► AA ──► CMP_X2          D3 drives the LO of MX1 and MX2
   CMP_E, CMP_X1, CMP_X2 ──► SS-LMS engine (SystemVerilog, d_cosim) ──► DAC_P, DAC_G, DAC_O, chop
```

## 1. Results

The delay cells are simulated as drawn and extracted (C only), and every
other block as schematic, in ngspice 45 with the sky130A models. Unless a
row says otherwise the figures come from the clean-clone CI runs of
commits b39dc4a and b6638f8 (`.ci/run` with an empty HOME, which runs
`signoff run` on both configurations), which gave the same figures: the
stage bench at every corner and sample, the cal, phase, gain, dac and
calmode benches at every corner. The run of 0c5f548 before them gave the
same figures for every bench but cal. Both
configurations ended `SIGNOFF PASS` there, the stage's with all 26 rows of
the specification met and its four planted faults caught. The model's rows
(irr_cal, model_agree) are described under the behavioural model below.

The codes of the stage rows are those of the model's calibration at the
same corner and seed. The stage bench characterises the stage in three
windows of its own run, calibrates the model with the engine, holds the
model's codes on the transistors for one window, moves the model's law to
what that window read and calibrates the model again, and the IRR windows
hold the codes of that second calibration.

The table below gives the stage and calmode figures at each corner's nominal
run. In both tables the bound of a named row is the specification's limit,
and every other bound is a design target of the plan.

| Row or figure | Bound | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| irr_typ and irr_corners: IRR with the model's codes | 45 dB (tt), 40 dB min | 56.88 dB | 49.35 dB | 57.04 dB | 55.29 dB |
| codes (phase, gain), the model's second calibration | | 1063, 762 | 1050, 811 | 1059, 808 | 1071, 743 |
| codes of the model's first calibration | | 1066, 758 | 1053, 794 | 1062, 792 | 1074, 742 |
| IRR after the model's second calibration, on the model | printed | 64.36 dB | 62.29 dB | 62.81 dB | 60.43 dB |
| IRR before calibration, mid codes | printed | 25.56 dB | | | |
| IRR with DAC_P one LSB up and down (D8) | printed | 58.37 and 51.55 dB | | | |
| model_agree: model against transistors, five code sets | 3 dB max | 0.84 dB | | | |
| alias: 416 MHz at CMP_E against 4 MHz at bb (D1) | -60 dB max | -77.92 dB | -84.91 dB | -82.28 dB | -66.93 dB |
| lo_skew: D2 against D3 at the LO ports, regressors running, worse chop state (R6) | 2 deg max | 0.73 deg | 0.59 deg | 0.81 deg | 0.55 deg |
| phase sensitivity of the stage, relative, a code | printed | 0.127 deg | 0.186 deg | 0.139 deg | 0.107 deg |
| gain sensitivity of the stage, a code | printed | 0.00243 dB | 0.00323 dB | 0.00265 dB | 0.00234 dB |
| stage_time: whole-stage time of the run | 1.2 us max | 1.135 us | 1.135 us | 1.135 us | 1.135 us |

IRR figures near 50 dB and above carry a few dB of numerical error
(section 2, the reference runs), and one phase code moves the phase by 0.13
to 0.19 degree, so a reading between 49 and 58 dB at the nominal runs says
as much about the last LSB as about the stage. The commit before (73f0a39,
codes from a linear solve and one Newton step) read 70.98, 58.04, 57.17 and
57.00 dB at codes within one phase code and 17 gain codes of these. The
rows' margins do not rest on either.

Each corner also runs three fixed-seed mismatch samples. The table below
gives the IRR of each (row irr_mismatch, 40 dB min).

| Corner | Samples 1, 2, 3 |
|---|---|
| tt | 46.40, 48.86, 55.17 dB |
| ss | 48.58, 49.03, 46.44 dB |
| ss_hot | 46.93, 46.88, 61.05 dB |
| ff | 46.61, 52.77, 49.93 dB |

same_draw (a second process of the same text gives the same bb offset at its
operating point) reads 0 uV in all twelve samples, and every sample keeps
alias at -66.95 dB or lower. lo_skew is read by the calibration-mode bench
at each corner's nominal run, with the regressor mixers running, over 41 LO
cycles on each side of the chop toggle; the two sides agree within 0.01
degree. The stage reads no lo_skew: in its held IRR window the regressor
mixers are powered down, so D3's phase there does not describe the
calibration (the first reading, 4.04 degrees at ss_hot in the CI run of
b0f2745, was taken there). Under mismatch the residual where the model's
first calibration lands is 67 to 346 uV, against 124 to 225 uV at the
nominal runs.

The stage's sensitivities are the slopes of the model's law in physical
units: the phase and size of rho against code, from the lever arms and the
secant update at the first codes. The chord figures come from the residual
phasors at the lever arms, with one path's amplitude from a window in which
only the I input carries the tone. The phase slopes agree with the phase
bench's mixer_step_deg within 11 %. The secant's gain slopes read 7 to 14 %
above the gain bench's (most at ss and ss_hot): the secant is the local slope
near the calibrated codes, 210 to 280 codes below mid, while the gain bench
gives an average over 1024 codes, and the two were not compared at the same
codes. The phase
bench's step_deg reads the LO fundamental at the mixer's port, which moves
about half as far a code (0.076 deg at tt) as the mixer's own phase, because
the quad commutes near the LO's zero crossings and those move about three
times as far as the fundamental when the mix of fast and slow paths changes.
The phase bench therefore also prints mixer_step_deg, the phase of the
mixer's output at bb, which is the figure the stage's sensitivity is
compared with.

| Sensitivity | Source | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| phase, deg a code | stage, the model's law after the secant update | 0.127 | 0.186 | 0.139 | 0.107 |
| phase, deg a code | stage, chord of the lever arms | 0.138 | 0.208 | 0.152 | 0.117 |
| phase, deg a code | phase bench, mixer_step_deg | 0.134 | 0.188 | 0.142 | 0.115 |
| phase, deg a code | phase bench, step_deg (LO fundamental) | 0.076 | 0.095 | 0.087 | 0.065 |
| gain, dB a code | stage, the model's law after the secant update | 0.00243 | 0.00323 | 0.00265 | 0.00234 |
| gain, dB a code | stage, chord of the 512-code lever arm | 0.00226 | 0.00282 | 0.00232 | 0.00222 |
| gain, dB a code | gain bench, trim_down_db over 1024 codes | 0.00227 | 0.00285 | 0.00232 | 0.00225 |

In calmode the engine calibrates on the pilot from mid codes. Over six
clocks, with the chop toggling at the fourth, the codes moved at tt as
follows: phase 1024, 1024, 1024, 1016, 1008, 1016; gain 1024, 1024, 1024,
1016, 1008, 1000; offset 1024, 1024, 1024, 1016, 1008, 1016. The first two
clocks load the preset and fill the sign registers. Six clocks are too few
to show the update polarities; the model's calibration with the regressors
read from the transistors (cal) and the hold run below show them. Supply
power in calibration mode reads 10.03 mW at tt (8.81 mW at ss, 8.95 mW at
ss_hot and 11.14 mW at ff).

The block figures below come from the phase, gain, dac and calmode benches
of the same CI run, unless the last column names another run.

| Row or figure | Bound | tt | ss | ss_hot | ff | Source |
|---|---|---|---|---|---|---|
| phase_span: delay-cell span about mid code | 25 deg min | 31.72 deg | 37.43 deg | 34.53 deg | 28.57 deg | phase, extracted core |
| phase_step: relative LO phase a code near mid (D3) | 0.1 deg max | 0.0759 | 0.0949 | 0.0868 | 0.0652 | phase, extracted core |
| path_amplitude_ratio: fast and slow paths (D6) | 0.9 to 1.1 | 0.944 | 0.924 | 0.938 | 0.951 | phase, extracted core |
| pair_headroom: input pair over an LO cycle (D4) | 50 mV min | 126 mV | 127 mV | 91 mV | 176 mV | phase |
| quad_headroom: switching quad, codes 0, 1024, 2047 (R5) | 50 mV min | 566 mV | 303 mV | 221 mV | 934 mV | phase |
| conversion-gain change across those codes | printed | 0.95 dB | 1.11 dB | 1.16 dB | 0.70 dB | phase |
| gain_trim: gain trim about nominal | 1.5 dB min, 1.8 dB target | 1.976 dB | 2.217 dB | 2.023 dB | 1.937 dB | gain |
| tail_headroom: steered tail, codes 0, 1024, 2047 | 50 mV min | 542 mV | 244 mV | 307 mV | 777 mV | gain |
| tail_current: steered tail against 0.3 mA | 10 % max | 1.95 % | 3.58 % | 0.63 % | 3.69 % | gain |
| bias_currents: worst of 14 against nominal (R4) | 10 % max | 2.73 % | 6.13 % | 6.74 % | 4.71 % | gain |
| dac_dnl: DNL under mismatch, 10 samples a corner | -1 LSB min | worst -0.243 LSB at ss_hot sample 2 | | | | dac |
| DNL at out, nominal run, all 2048 codes | -1 LSB min | -0.0093 LSB | -0.1692 LSB | -0.2356 LSB | -0.0082 LSB | dac |
| INL at out, nominal run, untrimmed | printed | -0.27 to 0.00 LSB | -0.49 to 0.00 LSB | -0.51 to 0.00 LSB | -0.38 to 0.08 LSB | dac |
| tree_errors: codes off their string level or out of order | 0 max | 0 | 0 | 0 | 0 | dac |
| power_cal: supply power in calibration mode | 14 mW max | 10.03 mW | | | | calmode |
| lms_bench and lms_reset | 0 | 0 failures, 0 unknown outputs | | | | lms |
| flow_setup, flow_hold: worst slack over slow and fast, 5 % derate | 0 ns min | setup 96.59 ns, hold 0.099 ns | | | | flow, `make flow` |
| flow_route: violations after detailed route | 0 max | 0 | | | | flow, `make flow` |
| strongarm trim range for 0.2 V of control | | 21 mV | 47 mV | | 20 mV | block run |
| strongarm offset, five seeds | | 3.5 mV rms | | | | block run |

At b9275f5 the regressor mixer's LO replica ran 13 % low at ss and ss_hot,
after its quad went to a quarter of the ifmix quad for R6. Commit f3ab1ca
widened the replica source and cut its margin resistor; the bias row above
includes that replica. The stage's IRR rows do not depend on it, because the
regressor mixers are powered down while codes are held, but lo_skew does.

The engine goes through the kit's stock OpenROAD flow (`make flow`:
flow/flow.tcl with flow/config.mk and flow/engine.sdc, sky130hd, a 200 ns
clock, CORNERS = slow fast with the kit's ss_100C_1v60 and ff_n40C_1v95
Liberty, 5 % early and late derates in the SDC). The flow rows above come
from the CI run of b39dc4a; the flow's own `make lvs` fails as installed and
is not run, so the engine's GDS is not checked by LVS here.
The flow reports 1207 cells (9279 um2 of cells on a 160 um square die) and
0.077 mW for the engine, its own power estimate with the flow's default
activity. Added to the 10.03 mW that calmode reads from the transistors at
tt, the calibration-mode power is 10.11 mW against the 14 mW of power_cal.

The drawn core passes `make core` (`signoff run signoff/vdelay.toml`): zero
DRC errors in the kit's KLayout deck and in Magic, an LVS match, the planted
finger slip caught by LVS, 12589 um2 and 474 fF of extracted wiring. Its
picture is `doc/vdelay_layout.png`.

### Behavioural model and calibration

model/kolweave.va is the stage at the second IF in Verilog-A (OpenVAF). Its
inputs are the complex envelopes of the two first-IF paths and the three
codes. It forms rho, the Q path's complex gain over the I path's with the
first-IF error included, whose angle and size in dB are linear in the phase
and gain codes about the codes where they were read, and gives y, the three
comparator inputs after the antialias pole (with the pilot's aliased sum
product on the error) and the IRR of the two-path sum, |1 + rho| over
|1 - rho|. benches/model_loop.sp runs it on the pilot with three clocked
XSPICE comparators and the engine in d_cosim for the whole calibration
(6000 clocks, 1.25 ms). The engine's view there (rtl/sslms_codes.spice,
generated beside rtl/sslms_logic.spice) bridges only the code readback,
chop, enable and cal_done: the 90 DAC select bridges took three quarters of
the run, which now takes about 20 s on one thread.

The model's parameters come from the stage's own characterisation windows in
the top-level netlist, at the corner and seed of the bench that uses them:
rho from the I path alone and the residual at mid codes, its four slopes
from the two lever arms, the path gain, and the aliased sum product at
CMP_E's input (450 MHz of the 245 MHz characterisation tone, taken to
416.1 MHz through bbload's pole and the two antialias sections; the path is
read at 40 MHz, where bbload's pole puts it about 4 dB low, so the ratio
reads high). The comparator offsets (3.5 mV) and CMP_E's trim step (21 uV a
code, from the comparator's block runs at tt) are hand-set
(signoff/pending: trim_characterisation, regressor_offset_ratio).

- The cal bench (`make cal CORNER=ss`) runs the characterisation windows
  (0.555 us of the whole stage) with the engine's sequencer on from a first
  clock at 27 ns, so the regressor mixers and comparators run, and the chop
  toggling between the mid-code window and the gain lever. It reads MX1 and
  MX2 at their comparator inputs at 40 MHz in both chop states, as complex
  gains over the I path at CMP_E's input (both after identical antialias
  cells), with their DC there as the regmix offsets, and passes them to the
  model. It then runs the model's calibration and prints irr_before_db,
  irr_after_db, converge_ms, the codes and the regressor gains (rows
  irr_cal, irr_cal_stretch and converge_stretch). The stage bench's model
  keeps hand-set regressor gains, because its held windows have the
  regressor mixers powered down (chop_gain_characterisation in
  signoff/pending); they set the direction of the model's steps, not its
  zero-image point.
- The stage bench calibrates the model from the law at mid codes, holds the
  model's codes on the transistors for one window, moves the law there
  (Broyden's update of its slopes along the move) and calibrates the model
  again. The IRR rows hold the codes of that second calibration, at the same
  corner and seed. At tt a process beside the main run holds the calibrated
  codes with DAC_P moved 32 LSB each way and DAC_G 300 LSB each way, one
  500 ns IRR window a set, and the model reads its own IRR at the same codes
  (row model_agree, together with the mid-code run).
- A planted fault (tests/faults/antialias_removed.patch) feeds CMP_E through
  its coupling capacitors alone, and CI runs cal under it at every corner.
- `make offsets` runs the model's calibration at ss_hot with both regressor
  comparators given an offset of 0.5 to 1.5 times the regressor amplitude at
  their inputs (D5). The amplitude is the model's own (18.4 mV with its
  hand-set regressor gains), so the result is a ratio.
- `make trip` runs the cal bench's windows at tt, stops the tones, and
  finds CMP_E's trip code against DAC_O twice by a binary search of 12
  decisions, each code loaded at one clock edge and decided at the next:
  first 30 ns later on a fast characterisation clock, then 200 ns later as
  at 5 MHz (row trip_delta in scripts/records.toml, at most 1 code).
- `make hold` holds the model's codes at tt on the transistors in
  calibration for 128 clocks at the final step of one count (D1).
- `make loop` runs the calibration alone on the model's hand-set typical
  figures (0.138 degree and 0.0023 dB a code).

The cal bench at each corner gave the figures below in the clean-clone CI
run of commit b39dc4a. The regressor gains are complex ratios to the I
path at CMP_E's input, times the path gain, and the chop ratio is the real
part of chop high over chop low.

| Figure | tt | ss | ss_hot | ff |
|---|---|---|---|---|
| irr_cal: IRR after calibration (50 dB min, 57 dB stretch) | 62.71 dB | 57.50 dB | 59.43 dB | 59.83 dB |
| IRR before calibration, mid codes | 25.55 dB | 25.64 dB | 25.77 dB | 25.28 dB |
| converge_stretch: every code within 2 LSB (1.2 ms stretch) | 1.157 ms | 0.511 ms | 0.849 ms | 0.491 ms |
| codes (phase, gain) | 1065, 765 | 1052, 798 | 1063, 776 | 1073, 743 |
| MX1 gain, chop low | 1.21 at 109.1 deg | 1.49 at 117.9 deg | 1.11 at 118.1 deg | 1.34 at 105.1 deg |
| MX2 gain, chop low | 1.26 at 106.2 deg | 1.51 at 109.4 deg | 1.17 at 108.1 deg | 1.37 at 103.4 deg |
| chop ratio, MX1 and MX2 | -0.955, -1.056 | -0.899, -1.078 | -0.927, -1.084 | -0.960, -1.031 |
| regressor amplitude at the comparators (model, pilot) | 11.15 mV | 13.75 mV | 10.22 mV | 12.39 mV |
| alias ratio, sum product at CMP_E over the path | -59.48 dB | -61.85 dB | -60.23 dB | -56.16 dB |

IRR after calibration on the model is set by the alias ratio (an upper
estimate, see above) and by the loop's last LSB, not by the model's law.
The gain code at tt keeps moving by more than 2 LSB until 1.157 ms, so the
convergence time there lies just inside the stretch; the phase and offset
codes settle from 0.41 ms. Under the planted antialias fault the same run
read an alias ratio of -9.7 to -11.7 dB and IRR after calibration of 16.88,
14.22, 16.47 and 22.03 dB at tt, ss, ss_hot and ff, so irr_cal failed at
every corner.

The recorded runs gave the figures below. Each names the commit whose
scripts it ran; the circuits are the same in all of them.

| Run | Figure |
|---|---|
| `make offsets`, ss_hot (commit 5a80040) | regressor amplitude 10.20 mV at the comparators; IRR after calibration 66.21, 58.81, 70.89, 64.21 and 64.21 dB with offsets of 0.5 to 0.9 amplitudes, 15.83 dB at 1.0, and 11.09 to 18.87 dB from 1.1 to 1.5, where the codes ran off (blind_ratio 1.0) |
| `make hold`, tt (commit 0c5f548, the cal characterisation before the regressors were read) | model codes 1066, 756; over 128 clocks on the transistors at one count a clock the phase code stayed within 1064 to 1067, the gain code within 755 to 757 and the offset code within 1022 to 1024, so every code stayed within 2 LSB (row hold_drift, 2 LSB); 26.4 us of the whole stage, 52.5 minutes |
| `make trip`, tt (commit b6638f8) | trip code 1089 on the fast clock (30 ns from load to decision) against 1141 at 5 MHz, 52 codes apart (row trip_delta missed); with 12 ns from load to decision the fast search had read 990 against 1139 |
| `make loop` (commit 0c5f548) | IRR 24.39 dB at mid codes, 76.84 dB after, codes 1064, 749, 858, every code within 2 LSB from 0.592 ms |

The hold run shows the transistors' own loop, started at the model's codes
with its final step, keeping them: the phase code spends most clocks at
1065 and 1066, one or two codes above the 1063 at which the stage bench's
second model calibration lands. Its offset code was held at mid rather
than at the model's, because the model's comparator offsets are hand-set.

The trip run shows that CMP_E's decision depends on how long the comparator
was reset before it: a decision 12 ns after the last one needed 149 codes
less trim than one 200 ns after it (990 against 1139, about 3.1 mV at the
input at 21 uV a code), and at 30 ns still 52 codes (1.1 mV) less. A
characterisation clock fast enough for CI therefore does not give the
5 MHz trip point, and the model keeps its hand-set offsets. The cause in
the comparator (its integration nodes are equalised but not reset between
decisions) was not examined further and the comparator was not changed.

### Crossed corners

The phase, gain, dac and calmode benches also run once at eight crossed
corners inside the specification's supply and temperature ranges, outside CI
(`make crossed`), with the delay core drawn and extracted and every other
block as its schematic. calmode, the whole stage calibrating, is the shortest
bench of the blocks that have none of their own (strongarm, regmix,
antialias, bias, ifin, bbload). The section below is written by
scripts/crossed.tcl; the run that made it is named after it.

<!-- crossed corners: generated by scripts/crossed.tcl (make crossed), do not edit by hand -->

The table below describes the crossed corners. Each lies inside the
specification's supply and temperature ranges; the locked corners stay as
they are.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_high_hot | ss | 1.98 V | 85 C | high |
| ff_low_hot | ff | 1.62 V | 85 C | low |
| fs_cold | fs | 1.8 V | -40 C | typical |
| fs_hot | fs | 1.8 V | 85 C | typical |
| sf_cold | sf | 1.8 V | -40 C | typical |
| sf_hot | sf | 1.8 V | 85 C | typical |
| ff_rc_high | ff | 1.98 V | -40 C | high |
| ss_rc_low | ss | 1.62 V | -40 C | low |

The next table gives every row that the runs judged, against the
specification's limit or, for the rows the specification does not name, the
plan's design target.

| Bench | Row | Bound | ss_high_hot | ff_low_hot | fs_cold | fs_hot | sf_cold | sf_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|
| calmode | power_cal | at most 14 | 11.1706 mW | 9.0314 mW | 10.0693 mW | 10.2464 mW | 9.8364 mW | 9.9959 mW | 11.1255 mW | 8.8031 mW |
| calmode | lo_skew | at most 2 | 0.8739 deg | 0.7533 deg | 0.6599 deg | 0.8676 deg | 0.6185 deg | 0.828 deg | 0.8716 deg | 0.335 deg |
| dac | dac_dnl_out | at least -1 | -0.0112 LSB | -0.1113 LSB | -0.0101 LSB | -0.1156 LSB | -0.0098 LSB | -0.0079 LSB | -0.0126 LSB | -0.2598 LSB |
| dac | tree_errors | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| gain | gain_trim | at least 1.5 | 2.0856 dB | **1.0565 dB, missed** | 1.9738 dB | **0.8615 dB, missed** | 2.151 dB | 1.9579 dB | 2.2536 dB | 1.9329 dB |
| gain | tail_margin | at least 50 | 615.0798 mV | 511.0746 mV | 590.2123 mV | 625.6422 mV | 413.4579 mV | 484.1963 mV | 684.5619 mV | 331.15 mV |
| gain | tail_spread | at most 10 | 3.1663 % | 2.833 % | 1.8459 % | 4.3944 % | 1.2781 % | 1.897 % | 3.4214 % | 2.8088 % |
| phase | phase_span | at least 25 | 35.8453 deg | **19.5235 deg, missed** | 30.5248 deg | **18.4452 deg, missed** | 33.9486 deg | 32.1212 deg | 38.9549 deg | 27.6308 deg |
| phase | phase_step | at most 0.1 | 0.0889 deg | 0.0511 deg | 0.0777 deg | 0.0554 deg | 0.0818 deg | 0.075 deg | 0.0998 deg | 0.0629 deg |
| phase | path_ratio | at least 0.9, at most 1.1 | 0.9253 | 0.997 | 0.9657 | 1.0344 | 0.9381 | 0.9363 | 0.9286 | 0.9459 |
| phase | pair_margin | at least 50 | 124.418 mV | 112.5205 mV | 179.6216 mV | 121.8335 mV | 138.1503 mV | 111.3169 mV | 195.7569 mV | 109.5037 mV |

4 rows were missed and 0 runs failed.

<!-- end of crossed corners -->

The section above comes from `make crossed` on the circuits of commit
35f6542 (every bench at every crossed corner, six runs side by side). power_cal
is printed there beyond its scope: the specification gives power at 1.8 V
and typical only. Four rows were missed, all at 85 C with fast NMOS:
phase_span fell to 19.52 deg at ff_low_hot and 18.45 deg at fs_hot against
25, and gain_trim to 1.06 dB at ff_low_hot and 0.86 dB at fs_hot against
1.5. At both corners the low side is the short one (phase span 18.45 deg
below mid against 29.76 above at fs_hot, gain trim 0.86 dB down against
1.58 dB up), and the gain bench's steering split at full code reaches only
58 % of the tail at fs_hot and 56 % at ff_low_hot, against 72 to 84 % at the
other crossings and the locked corners (the same runs' logs). The mixer's
steering pair does not complete its steer inside the DAC window there, and
the delay cell's short low side points the same way, although its own split
was not read. Why the window or the pairs fall short at 85 C with fast NMOS
was not examined, and the blocks were not mended, so the four rows stand in
`signoff/pending` as `crossed_corners`. lo_skew, the DAC rows, the
headroom rows and the mixer's tail held at every crossing, and calmode ran
the whole stage without failure at all eight.

## 2. Simulation time

The stage holds 1057 MOSFETs against a budget of 1200, of which the three
DACs take 759. One ngspice process runs each stage sample: ngspice's command
pipe stops the transient at the end of each window, the bench reads the
window's measures, runs the model's calibration where it needs codes,
alters the preset sources and resumes, so the characterisation, the check
at the model's first codes and the IRR window share one operating point and
one draw. Each run sets `xtrtol=7` and reltol 1e-3, with a maximum step of
0.2 ns. The two model calibrations of a stage run take about 20 s each on
one thread and no whole-stage time.

A stage run simulates 1.135 us of the whole stage: 50 ns with the tone on
the I input alone, three characterisation windows of 100 ns, one window at
the model's first codes, and a 500 ns IRR window after 50 ns. At tt without
a seed more runs add 4.06 us: DAC_P one LSB up and down in the same
process, the mid-code run beside it, and the four model_agree code sets in
a process of their own. The table below counts the whole-stage microseconds
of CI against the plan's budget of 25, which CI now exceeds.

| Bench | Runs | Whole-stage us |
|---|---|---|
| stage | 4 corners and 12 samples | 18.2 |
| stage, extra runs at tt | 1 | 4.1 |
| calmode (lo_skew at every corner) | 4 | 5.0 |
| cal | 4 | 2.2 |
| cal under the planted antialias fault | 4 | 2.2 |
| total | | 31.7 |

The stage bench at tt without samples was timed beside the first cut's
(commit 5f67927), both started together on one machine with other runs
beside them: the first cut took 2012 s of user CPU and this bench 530 s
(before the drawn core and the optran operating point), 3.8 times less
against the target of three.

The reference runs (`make reference`, reltol 1e-5 and a maximum step of
0.1 ns, holding fixed codes) give the numerical error of the image phasor,
as a fraction of the desired amplitude, against the target of 3e-4. The
first table gives the comparisons of the first attempt, each with the commit
it ran on; the normal run there is the stage's own run at its solved codes.

| Run | Normal run | Reference run | Difference |
|---|---|---|---|
| tt, commit e8f6bb7 (schematic core) | 7.972e-4 + 4.641e-4 j | 5.302e-4 + 4.490e-4 j | 2.67e-4 |
| tt, commit b9275f5 (drawn core) | 7.023e-4 - 1.264e-3 j | 7.174e-4 + 1.155e-4 j | 1.38e-3 |
| ss_hot, commit b9275f5 | 8.181e-4 - 5.708e-4 j | 1.119e-3 - 3.791e-4 j | 3.56e-4 |
| ss_hot sample 2, commit b9275f5 | 3.178e-3 - 1.843e-3 j | 1.896e-3 - 3.045e-3 j | 1.76e-3 |

The next table gives the second and third attempts, with the circuits of
commit 177d8be (drawn core, regressor replica of f3ab1ca), all runs holding
the codes of `tests/cases/reference_codes.txt`. Each cell gives the image
phasor and, below the reference row, its distance from the reference. The
last column is the wall time of the main ngspice process that the bench
prints, with up to ten runs side by side on eight cores.

| Run (reltol, maximum step) | tt | ss_hot | ss_hot sample 2 | main run at tt |
|---|---|---|---|---|
| reference (1e-5, 0.1 ns) | 7.194e-4 + 1.016e-4 j | 1.236e-3 - 2.496e-4 j | 3.047e-3 - 2.250e-3 j | 342 s |
| the stage's own (1e-3, 0.2 ns) | 6.75e-4 from it | 9.2e-4 | 1.27e-4 | 133 s |
| second attempt (1e-4, 0.2 ns) | 1.22e-3 | 9.7e-4 | 1.21e-3 | 133 s |
| third attempt (1e-4, 0.1 ns) | 1.09e-4 | 2.76e-4 | 4.95e-4 | 220 s |

A tighter reltol at the stage's own step costs no CPU, because the step
limit and not the tolerance sets the time points, and it gains nothing: every
such run sits about -1.1e-3 j from the reference, the error of the 0.2 ns
step itself. At the reference's step the target holds at tt and ss_hot but
not at ss_hot sample 2, and the run takes 1.65 times as long, which CI's
200 core-minutes cannot carry (the stage is about half of CI's CPU). The
stage keeps reltol 1e-3 at 0.2 ns, an IRR near 50 dB carries up to about
2 dB of numerical error, and `stage_accuracy` stands in `signoff/pending`
after three attempts. The worst stage IRR under mismatch keeps its 40 dB
limit with more margin than this error.

The 1.0 us IRR window of `make window`, in which every tone has whole
cycles, read 56.34 dB at tt on commit b9275f5 against 56.80 dB in the
0.5 us window, a difference of 0.46 dB.

The dac bench's nominal run reads all 2048 codes at the DAC output, one
operating point a code solved from scratch. In the clean-clone CI run of
commit 716e042 it took 1.9 min at tt, 1.8 at ss_hot, 4.3 at ss and 6.4 at ff
(wall time of each run with CI's other runs beside it); a mismatch sample,
which reads 32 operating points, takes 5 to 25 s. A DC sweep of the code,
each point starting from the one before, was tried: without the simulator's
HSPICE mode it took 42 s at tt, against about 100 s, but ended 55 of 2048
codes on false solutions, and in that mode, which signoff sets for the kit,
every point fell back to gmin stepping and it saved nothing, so the bench
keeps one operating point a code.

CI prints its own CPU time before its last line. The clean-clone `.ci/run`
of commit b6638f8 (empty HOME, eight cores, nothing else running) took
30.3 minutes and 146.7 core-minutes of CPU and ended "136 passed, 0 failed".
Both configurations ended `SIGNOFF PASS`: the stage with all 26 rows of the
specification met and the planted faults antialias_removed, chop_timing,
vdelay_load_cap and dac_tree_crossed caught, the drawn core with
vdelay_output_finger caught. `make datasheet` followed. The run of b39dc4a
took 29.0 minutes and 133.6 core-minutes for the same benches ("133 passed,
0 failed", three tests fewer). The run of commit 0c5f548, with the cal
bench's characterisation still in held mode, took 33.6 minutes and
149.9 core-minutes with a 26 us hold run (`make hold`) and a cal run beside
it. Earlier clean-clone runs took 25.0 minutes and 105.3 core-minutes
(716e042, before the flow bench), 26.8 minutes and 111.2 core-minutes
(73f0a39) and 29.8 minutes and 118.1 core-minutes (7e819cd). All are within
CI's budget of 200 core-minutes, and the last three lie at or just over the
30-minute aim. The faults take about 9 to 10 minutes of a run after the
rows, most of it the dac bench's 2048-code sweep at ff under the planted
tree miswire. The run of commit b0f2745 had taken 45.8 minutes and
175.4 core-minutes; the same benches took about twice as long a run there
(the DAC sweep 12 min at ff against 6.4), and the machine's other load
during that run was not recorded, so the cause of the difference is not
established.

## 3. Commands

Two commands set up and exercise a fresh machine. Both build what they need
(the engine for d_cosim, the Icarus testbench and the drawn core) from
source.

| Command | What it does |
|---|---|
| `make typ` | the stage bench at typical without samples: IRR before and after, with the codes |
| `make check` | every project test, `signoff run` on each configuration in `signoff/`, then `make datasheet` |
| `make core` | draws the delay core in Magic (`layout/vdelay.tcl`), then `signoff run signoff/vdelay.toml`: DRC, LVS, C-only extraction and the phase span of the extracted core |
| `make reference CORNER=tt` | stage runs at the codes of `tests/cases/reference_codes.txt` with reltol 1e-5 (0.1 ns), the stage's own tolerances, and reltol 1e-4 at 0.2 ns and at 0.1 ns, at the corner and then at its samples |
| `make window` | the stage at tt with a 1.0 us IRR window |
| `make cal CORNER=ss` | the stage's characterisation windows at the corner, then the behavioural model calibrating with the engine over 6000 clocks: IRR before and after, the convergence time and the codes |
| `make datasheet` | the characteristics tables of `doc/datasheet.rst` and its plots, from the last `signoff run` (`make check`), with gnuplot |
| `make offsets` | the model's calibration at ss_hot with regressor comparator offsets of 0.5 to 1.5 regressor amplitudes (D5), about 6 minutes |
| `make hold` | the model's codes at tt held on the transistors in calibration for 128 clocks (D1), about 45 minutes |
| `make loop` | the behavioural model alone calibrating on its hand-set typical figures |
| `make flow` | the engine through the kit's stock OpenROAD flow (sky130hd, slow and fast corners), printing the flow rows' figures |
| `make crossed` | outside CI: the phase, gain, dac and calmode benches at eight crossed corners, written into section 1 of this README (`tclsh scripts/crossed.tcl table` writes it again from the last run's logs) |

`make bench BENCH=phase CORNER=ss` runs one bench at one corner. A corner
name that the limits file does not hold stops make with the list of known
corners.

The project needs `signoff`, the sign-off tool installed on this machine (see
`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
It also needs ngspice 45 with d_cosim, OpenVAF, Icarus Verilog 13, tclsh 8.6,
Magic with the sky130A PDK, OpenROAD with the flow scripts, Yosys, KLayout
with its Python module ($PYTHON_EXE) and gnuplot (Debian's gnuplot-nox),
which `.ci/run` installs or checks for.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on sky130A, the top cell `kolweave` and the route cell `wireload` |
| `layout/` | the Magic script that draws the delay core from the kit's device generators |
| `rtl/` | the SS-LMS engine and its two ngspice views, generated by `scripts/logic_view.tcl` |
| `model/` | the behavioural model of the stage in Verilog-A |
| `flow/` | the engine's OpenROAD flow: its configuration, SDC and the Tcl script that runs the kit's stock flow and prints its figures |
| `benches/` | ngspice decks, the Icarus testbench and the bench sources |
| `scripts/` | Tcl: the stage, cal, hold and offset benches and their pipe session, the model's parameters and runs, the solve, measurements, posts, the engine's co-simulation wrapper, the datasheet; the layout picture (Python, KLayout) |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `tests/` | project tests (`tclsh tests/all.tcl`), planted faults, cases |
| `doc/` | datasheet, design review and design failures |
