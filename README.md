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
row says otherwise the figures come from the clean-clone CI run of commit
a68d7f2 (`.ci/run` with an empty HOME, which runs `signoff run` on both
configurations): the stage bench at every corner and sample, the cal,
phase, gain, dac, calmode and comparator benches at every corner they run
at. That run ended `SIGNOFF FAIL` on the stage configuration with one row
missed, irr_cal_codes at ff. Commit 441f449 lists it in signoff/pending and
reports an open regressor comparator bracket as a ratio bound of 0, and
changes nothing that a simulation sees: its clean-clone CI run gave the
same figures, read regressor_offset_ratio at 0 at the four samples with an
open bracket, and ended `SIGNOFF OPEN` and "192 passed, 0 failed".

The codes of the stage rows are those of the model's calibration at the
same corner and seed. The stage and cal benches run the same procedure
(scripts/codes.tcl, described under the behavioural model below): the
characterisation windows, a burst of comparator decisions, a first model
calibration, a window at its codes, and a second model calibration from
mid codes whose codes the IRR window holds on the transistors. The pilot
is 30 mV peak at each input, and the engine's settle output holds the
regressor paths' antialias coupling until the third clock after enable.

The table below gives the stage's figures at each corner's nominal run. In
both tables the bound of a named row is the specification's limit, and every
other bound is a design target of the plan.

| Row or figure | Bound | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| irr_typ, irr_corners and irr_cal_codes: IRR at the calibration's codes, 0.1 ns step | 45 dB (tt), 40 dB min; 50 dB min | not resolved at reltol 1e-3 | not resolved at reltol 1e-3 | not resolved at reltol 1e-3 | 48.70 dB (irr_cal_codes unmet) |
| IRR at the same codes on the model | printed | 69.84 dB | 57.14 dB | 82.86 dB | 65.89 dB |
| codes (phase, gain, offset), the model's second calibration | | 1061, 786, 972 | 1050, 815, 1124 | 1059, 788, 968 | 1068, 761, 999 |
| codes of the model's first calibration (phase, gain) | | 1065, 767 | 1052, 801 | 1062, 787 | 1072, 752 |
| model's code error at those codes (phase, gain) | printed | 2.08, -17.27 LSB | 0.85, -3.80 LSB | -0.06, 10.47 LSB | 3.77, -21.70 LSB |
| IRR before calibration, mid codes | printed | 25.92 dB | | | |
| IRR with DAC_P one LSB up and down (D8) | printed | 47.62 and 44.45 dB | | | |
| model_agree: model against transistors, five code sets | 3 dB max | 1.04 dB | | | |
| alias: 416 MHz at CMP_E against 4 MHz at bb (D1) | -60 dB max | -68.52 dB | -69.09 dB | -68.30 dB | -65.27 dB |
| lo_skew: D2 against D3 at the LO ports, regressors running, worse chop state (R6) | 2 deg max | 0.73 deg | 0.56 deg | 0.79 deg | 0.54 deg |
| regressor_offset_ratio: weaker regressor over its offset, far end of the bracket (D5), nominal run | 3 min | 11.63 | 10.99 | 10.11 | 19.00 |
| phase sensitivity, the model's law at the codes, a code | printed | 0.159 deg | 0.201 deg | 0.164 deg | 0.140 deg |
| gain sensitivity, the model's law at the codes, a code | printed | 0.00270 dB | 0.00324 dB | 0.00243 dB | 0.00245 dB |
| stage_time: whole-stage time of the run | 1.2 us max | 1.129 us | 1.129 us | 1.129 us | 1.129 us |

The model's code error is a step on the transistors' residual at the held
codes, in LSB of the model's law: where the model's zero-image point lies
from the transistors'. Its gain part reaches 17 and 22 codes at tt and ff,
about 0.05 dB, which holds irr_cal_codes to 48.70 dB at ff against the
model's 65.89 dB. With the 20 mV pilot the same row read 50.37 and 51.17 dB
at tt and ff (CI run of c23885a, codes 1061, 784 and 1069, 753). The model
reads its law from lever arms of 64 phase and 512 gain codes and one window
at the first codes; a third window at the final codes would move the law
once more, and was not tried (it would take the stage run to about 1.19 us
against the 1.2 us of stage_time). At 50 dB the image is 3.2e-3 of the
desired tone, and stage_accuracy puts the stage's image phasor at reltol
1e-3 and a 0.2 ns step 6.75e-4 and 9.2e-4 of the desired tone from the
reference runs at tt and ss_hot (section 2, the reference runs), a fifth to
nearly a third of that image, so one window at reltol 1e-3 does not resolve
an IRR near 50 dB and above. One phase code moves the phase by 0.14 to 0.20
degree, so the nominal figures say as much about the last LSB as about the
stage.

Each corner also runs three fixed-seed mismatch samples at a 0.2 ns step.
The table below gives the IRR of each (row irr_mismatch, 40 dB min), the
regressor ratio (row regressor_offset_ratio, 3 min) and lo_skew.

| Corner | IRR, samples 1, 2, 3 | regressor ratio, samples 1, 2, 3 | lo_skew, samples 1, 2, 3 |
|---|---|---|---|
| tt | 49.32, 58.25, 57.67 dB | open (4.46), 8.55, 4.48 | 0.11, 0.23, 2.15 deg |
| ss | 44.41, 54.73, 50.03 dB | 5.90, 9.81, 10.24 | 0.24, 0.56, 2.25 deg |
| ss_hot | 48.50, 48.28, 55.33 dB | open (4.65), 9.18, 9.04 | 0.21, 0.34, 2.30 deg |
| ff | 54.93, 49.50, 47.60 dB | open (4.27), open (4.31), 4.38 | 0.31, 0.22, 1.92 deg |

At sample 1 of tt, ss_hot and ff and at ff sample 2 CMP_X2's bracket stayed
open: no decision went high up to the burst's largest input, about
9.3 mV. The figure in brackets is the regressor amplitude over that input,
which does not bound the ratio; from commit 441f449 such a sample reads a
bound of 0 (its CI run), so regressor_offset_ratio is unmet at four of the twelve samples
and stands in signoff/pending. A burst 1.7 times as large closed the
bracket at tt sample 1 at -14.3 mV, a ratio of 2.78 (doc/failures.rst).
Every other sample and every nominal run holds the ratio at 4.38 or more,
with the settle hold and the 30 mV pilot (before them the CI run of
c23885a read 0.76 to 5.66 at the samples). irr_mismatch holds at every
sample, and so do same_draw (0 uV) and alias (-65.27 dB or lower). lo_skew
is a row of the nominal runs; under mismatch the third sample reads up to
2.30 deg (ss_hot).

The phase sensitivity of the model's law at the calibrated codes reads 7 to
22 % above the phase bench's mixer_step_deg (0.134, 0.188, 0.142 and
0.115 degree a code at tt, ss, ss_hot and ff), and the gain sensitivity 5 to
19 % above the gain bench's average over 1024 codes (0.00227, 0.00285,
0.00232 and 0.00225 dB): the law's slope at the codes carries the curvature
that the window at the first codes adds, while the benches give chords about
mid code, and the two were not compared at the same codes. The phase
bench's step_deg reads the LO fundamental at the mixer's port, which moves
about half as far a code (0.076 deg at tt) as the mixer's own phase, because
the quad commutes near the LO's zero crossings and those move about three
times as far as the fundamental when the mix of fast and slow paths changes.

In calmode the engine calibrates on the pilot from mid codes, at tt only
since lo_skew is read by the stage. The engine's settle output holds the
regressor paths' antialias coupling until the fourth clock, and the chop
toggles at the same clock, so the first sign that the engine may use is
registered at the seventh and the codes step at the eighth and ninth. Over
nine clocks the codes read 1024 seven times, then 1032 and 1040 (phase),
1032 and 1040 (gain) and 1016 and 1024 (offset) (calmode, tt, the working
tree that became the commit after 2f97a18). Two steps are too few to show
the update polarities; the model's calibration with the regressors read
from the transistors (cal) shows them. Supply power in calibration mode
reads 10.03 mW at tt (the same run).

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
| strongarm trim range for 0.2 V of control | | 21 mV | 47 mV | | 20 mV | block run, before the reset switches |
| comparator_offset: StrongARM input offset, sigma of 30 mismatch samples | 3.5 mV max | 3.33 mV | | | | comparator |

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
first-IF error included, whose angle and size in dB are quadratic in the
phase and gain codes about mid code, and gives y, the three comparator
inputs and the IRR of the two-path sum, |1 + rho| over |1 - rho|. CMP_E's
input is the I path's gain at the pilot times the antialias response there,
with the pilot's aliased sum product, CMP_E's offset and DAC_O's trim step.
MX1 and MX2 have a complex gain in each chop state and a part of their
offset that moves with the chop. benches/model_loop.sp runs the model on a
30 mV pilot with three clocked XSPICE comparators and the engine in d_cosim
for the whole calibration (6000 clocks, 1.25 ms). The engine's view there
(rtl/sslms_codes.spice, generated beside rtl/sslms_logic.spice) bridges only
the code readback, chop, enable, settle and cal_done, and a calibration takes about
25 s on one thread.

Every model parameter comes from the transistors in the same run, at the
corner and seed of the bench that uses it, and each run prints each
parameter with its source. scripts/codes.tcl holds the procedure that the
cal and stage benches both run on the same deck, so at a nominal corner both
find the same codes. Its steps, with their times, are in the datasheet under
"Codes for the transistor runs":

- a pilot window with the 211.1 MHz pilot on the I input alone, which gives
  the I path's gain and the antialias response at the pilot;
- the 246 MHz characterisation tone on the I input, then on both inputs at
  mid codes and at two lever arms (+64 phase codes, -512 gain codes), which
  give rho and its slopes, and DAC_O's step at the trim gates;
- a burst of 15 comparator decisions 8 ns apart on an image-type tone at the
  pilot's frequency, with DAC_O moved between decisions, which brackets
  each comparator's offset, CMP_E's trim step and the regressors' gains at
  the pilot in one chop state;
- a window at the codes of a first model calibration, in the other chop
  state, which adds a curvature to the law in each code and the regressors'
  gains in that state.

The model then calibrates again from mid codes over the whole 6000 clocks,
and the codes of that second calibration are the ones that the cal bench
reports and the stage holds.

- The cal bench (`make cal CORNER=ss`) runs the procedure and prints
  irr_before_db, irr_after_db, converge_ms and the codes (rows irr_cal,
  irr_cal_stretch and converge_stretch), the comparators' offsets with their
  brackets, CMP_E's trim step and the regressor amplitudes.
- The stage bench runs the same procedure and then holds the codes of the
  second calibration on the transistors in normal mode for the IRR window
  (rows irr_typ, irr_corners and irr_mismatch). At the nominal corners it
  also prints the IRR there as irr_cal_codes (50 dB min), the model's own
  IRR at the same codes and the model's code error there, and at every corner
  and sample the regressor amplitude over the comparator's and the mixer's
  offset (row regressor_offset_ratio, at least 3) and D2 against D3 at the
  LO ports with the regressors running (row lo_skew). At tt a process beside
  the main run holds the codes with DAC_P moved 32 LSB each way and DAC_G
  300 LSB each way (row model_agree, with the mid-code run).
- A planted fault (tests/faults/antialias_removed.patch) feeds CMP_E through
  its coupling capacitors alone, and CI runs cal under it at every corner.
- `make offsets` runs the model's calibration at ss_hot with both regressor
  comparators given an offset of 0.5 to 3 times the regressor amplitude at
  their inputs (D5), with the model's other parameters from the same run.
- `make trip` runs the procedure's deck at tt up to the burst, stops the
  tones and finds CMP_E's trip code against DAC_O by a binary search,
  first with 8 ns from load to decision and 5 ns pulses as in the burst,
  then with 200 ns and 100 ns pulses as at 5 MHz (row trip_delta in
  scripts/records.toml, at most 1 code).
- `make reset_time` repeats the fast search with 12, 30 and 200 ns of reset
  at a 0.2 ns step, and with 30 and 200 ns at 0.05 ns.
- `make hold` holds the model's codes at tt on the transistors in
  calibration for 128 clocks at the final step of one count (D1).
- `make loop` runs the calibration alone on the model's hand-set typical
  figures (0.138 degree and 0.0023 dB a code).

The cal bench at each corner gave the figures below in the same CI run. The
comparator offsets are the centres of the brackets that the burst's
decisions leave, and the regressor amplitude is the model's, at the
comparators with the 30 mV pilot, weaker regressor, chop low.

| Figure | tt | ss | ss_hot | ff |
|---|---|---|---|---|
| irr_cal: IRR after calibration (50 dB min, 57 dB stretch) | 69.84 dB | 57.14 dB | 82.86 dB | 65.89 dB |
| IRR before calibration, mid codes | 25.43 dB | 25.60 dB | 25.46 dB | 25.51 dB |
| converge_stretch: every code within 2 LSB (1.2 ms stretch) | 0.483 ms | 0.506 ms | 0.495 ms | 0.492 ms |
| codes (phase, gain, offset) | 1061, 786, 972 | 1050, 815, 1124 | 1059, 788, 968 | 1068, 761, 999 |
| CMP_E offset and trim step | 1.77 mV, 34.8 uV | -2.74 mV, 27.7 uV | 2.05 mV, 36.3 uV | 0.44 mV, 17.6 uV |
| CMP_X1 and CMP_X2 offsets (bracket widths) | 0.45 (3.65), 0.53 (2.20) mV | 0.97 (3.22), -0.95 (3.31) mV | 0.66 (3.03), 0.63 (1.68) mV | 0.18 (2.83), 0.43 (2.75) mV |
| regressor amplitude at the comparators (model, pilot) | 40.30 mV | 43.26 mV | 34.21 mV | 45.29 mV |

The gain code settles last at every corner, and every code is within 2 LSB
from 0.48 to 0.51 ms. The trim step is poorly determined by 15 decisions:
the burst's bracket leaves it a spread of 0.4 to 1.3 times the step
(13.6 to 34.7 uV on steps of 17.6 to 36.3 uV, trim_step_spread_uv in each
run's log), and CMP_E's trip code from
the burst (973 at tt) lies 2 codes below the slow search of `make trip`
(975). The offset code lands where the model's CMP_E offset puts it, so the
offset code that the stage holds is the model's and not the transistors';
the IRR rows do not depend on it. Under the planted antialias fault the same
run read IRR after calibration of 21.26, 22.54, 23.31 and 19.11 dB at tt,
ss, ss_hot and ff, so irr_cal failed at every corner and the fault was
caught.

The recorded runs gave the figures below. Each names the commit whose
scripts and circuits it ran, or the working tree that became it.

| Run | Figure |
|---|---|
| `make offsets`, ss_hot (commit 2f97a18, 30 mV pilot, sweep to 3 amplitudes) | regressor amplitude 34.21 mV; IRR after calibration 82.86 dB with no offset, 58.14 to 82.86 dB with offsets of 0.5 to 1.5 amplitudes (codes 1058 to 1059 and 785 to 790), and 20.16 dB from 2.0 amplitudes with both codes at 1155 (row blind_ratio: 2.0, at least 0.34) |
| `make offsets`, ss_hot (working tree of 7288345, 20 mV pilot, sweep to 1.5 amplitudes) | regressor amplitude 22.70 mV; IRR after calibration 61.63 dB with no offset, and 60.07 to 69.32 dB with offsets of 0.5 to 1.5 amplitudes; no offset up to 1.5 took IRR below 50 dB, so row blind_ratio had no value |
| `make trip`, tt (working tree of 7288345) | trip code 987 with 8 ns from load to decision and 5 ns pulses, against 974 with 200 ns and 100 ns pulses, 13 codes apart (row trip_delta missed, in signoff/pending) |
| `make trip`, tt (working tree that became a68d7f2, with a PMOS kickback neutraliser, not kept) | 985 against 975, 10 codes apart; the same comparator read an offset sigma of 7.43 mV over 30 samples |
| `make kickback`, four corners (commit a68d7f2) | differential residual that 16 decisions on 0.5 mV at 8 ns leave on the next one: 275, 573, 389 and 208 uV at tt, ss, ss_hot and ff, against the decision; common kick 55 to 79 mV |
| `make reset_time`, tt (working tree of 7288345, reset switches, latch before it was made low-Vt) | at a 0.2 ns step 1049, 968 and 1057 for 12, 30 and 200 ns of reset; at 0.05 ns 971 and 968 for 30 and 200 ns (the comparator before the reset switches read 1041, about 960 and 1028 at 0.2 ns) |
| comparator bench, tt, 30 mismatch samples (CI run of c23885a) | input offset sigma 3.33 mV (row comparator_offset, 3.5 mV max) |
| `make hold`, tt (commit 0c5f548, before the shared procedure) | model codes 1066, 756; over 128 clocks on the transistors at one count a clock the phase code stayed within 1064 to 1067, the gain code within 755 to 757 and the offset code within 1022 to 1024 (row hold_drift, 2 LSB); 26.4 us of the whole stage, 52.5 minutes. Not run again since the procedure and the comparator changed |
| `make loop` (commit 0c5f548) | IRR 24.39 dB at mid codes, 76.84 dB after, codes 1064, 749, 858, every code within 2 LSB from 0.592 ms |

The earlier offsets run (20 mV pilot) said less about D5 than it read. The
regressors' gains differ between the chop states (MX1 36.4 mV chop low
against 21.0 mV chop high, MX2 22.7 against 28.0 mV, that run's parameters
with the 20 mV pilot), so at 1.5 amplitudes CMP_X1 still saw crossings in
chop low, while
CMP_X2's input stayed between 11 and 57 mV, never crossing zero. A probe of
the same model with CMP_X2's offset at 1 V still reached 66.95 dB with gain
code 785, while both offsets at 1 V ran the codes to 926 and 926
(12.55 dB). The model's gain code therefore converges with its own
regressor comparator stuck; how the gradient reaches it then (through the
phase loop, or through the error's correlation with the chop) was not
isolated. With the sweep to 3 amplitudes and the 30 mV pilot the loop
held above 58 dB up to 1.5 amplitudes and fell to 20.16 dB from 2.0
(blind_ratio 2.0, commit 2f97a18); the same chop-state imbalance applies,
so the loop's limit lies between 1.5 and 2.0 of the weaker state's
amplitude. Row regressor_offset_ratio judges the transistors' offsets
against the regressor amplitude directly.

The trip runs show that the reset switches removed most of the decision's
dependence on the one before it (52 codes at 30 ns before them), and that
at a 0.2 ns step the latch's regeneration is not resolved: the spread of
the 0.2 ns runs (968 to 1057) closes to 3 codes at 0.05 ns, and the
procedure's clock now carries a point every 50 ps over each rising edge.
Of the 13 codes that stay in `make trip`, the last decision's kickback
held by the antialias output section accounts for about 3: with the
kickback cancelled by a neutraliser (10 uV left at tt in `make kickback`)
the search still read 10 codes apart. The rest most likely comes from
DAC_O settling from a code loaded 8 ns before the decision
(doc/failures.rst); that was not run as its own search. The burst reads
each decision against DAC_O's level at the trim gates, so the model does
not take this error from the code.

### Crossed corners

The phase, gain, dac and calmode benches also run once at eight crossed
corners inside the specification's supply and temperature ranges, outside CI
(`make crossed`), with the delay core drawn and extracted and every other
block as its schematic. calmode, the whole stage calibrating, is the shortest
bench of the blocks that have none of their own (regmix,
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

The stage holds 1069 MOSFETs against a budget of 1200, of which the three
DACs take 759. One ngspice process runs each stage sample: ngspice's command
pipe stops the transient at the end of each window, the bench reads the
window's measures, runs the model's calibration where it needs codes,
alters the preset sources and resumes, so the characterisation, the window
at the model's first codes and the IRR window share one operating point and
one draw. Each run sets `xtrtol=7` and reltol 1e-3, with a maximum step of
0.1 ns at the nominal corners and 0.2 ns under mismatch, and the clock's
source carries a point every 50 ps over each rising edge. The two model
calibrations of a run take about 25 s each on one thread and no whole-stage
time.

A stage run simulates 1.129 us of the whole stage: the 589 ns of the
procedure (its steps are in the datasheet under "Codes for the transistor
runs") and a 500 ns IRR window 40 ns after the final codes. At tt without a
seed more runs add 4.18 us: DAC_P one LSB up and down in the same process,
the mid-code run beside it, and the four model_agree code sets in a process
of their own. A cal run simulates the procedure's first 0.583 us. The table
below counts the whole-stage microseconds of CI against the plan's budget of
25, which CI exceeds.

| Bench | Runs | Whole-stage us |
|---|---|---|
| stage | 4 corners and 12 samples | 18.1 |
| stage, extra runs at tt | 1 | 4.2 |
| calmode (power_cal, tt) | 1 | 1.9 |
| cal | 4 | 2.3 |
| cal under the planted antialias fault | 4 | 2.3 |
| total | | 28.8 |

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
of commit 441f449 (empty HOME, eight cores; its first 10 minutes ran beside
the end of the CI run of a68d7f2) took 70.1 minutes and 370.0 core-minutes
of CPU and ended "192 passed, 0 failed". The stage configuration ended
`SIGNOFF OPEN` with irr_cal_codes and regressor_offset_ratio failing, both
in `signoff/pending`, all four planted faults caught, and the drawn core's
configuration `SIGNOFF PASS`; `make datasheet` wrote the datasheet's
generated tables from it. The sign-off of the stage configuration took 48.2
minutes before its planted faults and 18.4 minutes for them: the
procedure's nominal runs take a 0.1 ns step, and the cal bench, also under
the planted antialias fault, runs the whole procedure. The CI run of
a68d7f2 before it, with other runs beside it, took 84.5 minutes and 395.8
core-minutes and ended "190 passed, 1 failed" on irr_cal_codes at ff. The
clean-clone run of c23885a took 58.3 minutes and 297.8 core-minutes. CI
therefore misses its aim of 30 minutes and its budget of 200 core-minutes,
and ci_time stands in `signoff/pending`.

Before it, the clean-clone `.ci/run`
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
| `make cal CORNER=ss` | the procedure of scripts/codes.tcl at the corner (characterisation, burst, the window at the first codes), then the behavioural model calibrating with the engine over 6000 clocks: IRR before and after, the convergence time, the codes and each model parameter with its source |
| `make datasheet` | the characteristics tables of `doc/datasheet.rst` and its plots, from the last `signoff run` (`make check`), with gnuplot |
| `make offsets` | the model's calibration at ss_hot with regressor comparator offsets of 0.5 to 3 regressor amplitudes (D5), about 20 minutes |
| `make trip` | CMP_E's trip code by a binary search with 8 ns from load to decision against the same search at 5 MHz, at tt (row trip_delta), about 12 minutes |
| `make kickback` | one comparator on the antialias output's impedance at the burst's clock: the differential residual that its decisions leave on the next one, at the four corners, about a minute |
| `make reset_time` | the fast trip search with 12, 30 and 200 ns of reset at a 0.2 ns step and with 30 and 200 ns at 0.05 ns, at tt |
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
| `scripts/` | Tcl: the stage, cal and trip benches, the shared procedure (codes.tcl), the pipe session (run.tcl), the offset brackets (offset.tcl), the model's parameters and runs, measurements, posts, the engine's co-simulation wrapper, the datasheet; the layout picture (Python, KLayout) |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `tests/` | project tests (`tclsh tests/all.tcl`), planted faults, cases |
| `doc/` | datasheet, design review and design failures |
