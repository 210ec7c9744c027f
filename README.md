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
row says otherwise the figures come from `signoff sim` runs of commit
b9275f5: the stage bench at every corner and sample (`signoff sim
signoff/kolweave.toml stage`), the phase and gain benches at every corner
and calmode at tt. The codes of the stage rows are the zero-image point that
the bench solves from its characterisation windows and refines with one
Newton step, the point an ideal loop converges to. The model and its
calibration are not built yet, so no row carries codes found by the engine,
and `codes_from_model` stands in `signoff/pending`.

The table below gives the stage figures at each corner's nominal run. In
both tables the bound of a named row is the specification's limit, and every
other bound is a design target of the plan.

| Row or figure | Bound | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| irr_typ and irr_corners: IRR with stored codes | 45 dB (tt), 40 dB min | 56.80 dB | 51.29 dB | 60.02 dB | 58.42 dB |
| codes (phase, gain) | | 1063, 757 | 1050, 810 | 1059, 784 | 1071, 737 |
| IRR before calibration, mid codes | printed | 25.84 dB | | | |
| IRR with DAC_P one LSB up and down (D8) | printed | 65.47 and 51.44 dB | | | |
| alias: 416 MHz at CMP_E against 4 MHz at bb (D1) | -60 dB max | -77.89 dB | -85.00 dB | -82.47 dB | -66.92 dB |
| lo_skew: D2 against D3 at the LO ports, held window (R6, unmet) | 2 deg max | 1.21 deg | 1.30 deg | 1.52 deg (4.04 deg in the CI run of b0f2745) | 0.97 deg |
| phase sensitivity of the stage, relative, a code | printed | 0.139 deg | 0.207 deg | 0.153 deg | 0.117 deg |
| gain sensitivity of the stage, a code | printed | 0.00230 dB | 0.00295 dB | 0.00242 dB | 0.00228 dB |
| stage_time: whole-stage time of the run | 1.2 us max | 1.135 us | 1.135 us | 1.135 us | 1.135 us |

Each corner also runs three fixed-seed mismatch samples. The table below
gives the worst and best IRR of them (row irr_mismatch, 40 dB min).

| Corner | Samples 1, 2, 3 |
|---|---|
| tt | 46.98, 49.19, 59.86 dB |
| ss | 47.89, 51.98, 52.41 dB |
| ss_hot | 46.97, 48.70, 62.64 dB |
| ff | 47.05, 55.10, 50.84 dB |

same_draw (a second process of the same text gives the same bb offset at its
operating point) reads 0 uV in all twelve samples, and every sample keeps
alias at -66.65 dB or lower. lo_skew is judged at the nominal runs and reads
0.06 to 3.11 degrees in the samples. It is read in the IRR window, where the
regressor mixers are powered down, so it does not describe the calibration,
in which D3's phase matters. After the regressor replica change of f3ab1ca
the clean-clone CI run of b0f2745 read 4.04 degrees at ss_hot, and the row
stands in `signoff/pending` until it is read with the regressors enabled. Under mismatch the residual at the
solved codes is 66 to 338 uV against 43 to 85 uV at the nominal runs, so the
samples land nearer 47 to 52 dB than the nominal runs' 51 to 60 dB.

The stage's sensitivities come from its Jacobian in physical units, with one
path's amplitude from a window in which only the I input carries the tone.
They agree with the block benches within 10 %. The phase bench's step_deg
reads the LO fundamental at the mixer's port, which moves about half as far
a code (0.076 deg at tt) as the mixer's own phase, because the quad commutes
near the LO's zero crossings and those move about three times as far as the
fundamental when the mix of fast and slow paths changes. The phase bench
therefore also prints mixer_step_deg, the phase of the mixer's output at bb,
which is the figure the stage's sensitivity is compared with.

| Sensitivity | Source | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| phase, deg a code | stage | 0.139 | 0.207 | 0.153 | 0.117 |
| phase, deg a code | phase bench, mixer_step_deg | 0.134 | 0.188 | 0.142 | 0.115 |
| phase, deg a code | phase bench, step_deg (LO fundamental) | 0.076 | 0.095 | 0.087 | 0.065 |
| gain, dB a code | stage (512-code lever arm) | 0.00230 | 0.00295 | 0.00242 | 0.00228 |
| gain, dB a code | gain bench, trim_down_db over 1024 codes | 0.00227 | 0.00285 | 0.00232 | 0.00225 |

In calmode the engine calibrates on the pilot from mid codes at tt. Over six
clocks (the chop toggles at the fourth) the phase code stepped 1024, 1032,
1048, 1040, 1040, 1040 and the gain code 1024, 1032, 1032, 1024, 1008, 992,
toward the tt zero-image point (1063, 757). The offset code moved from 1024
to 1008. Six clocks are too few to show the update polarities, which the
model's calibration must show.

The block figures below come from the phase and gain benches of the same
commit, unless the last column names another run.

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
| bias_currents: worst of 14 against nominal (R4) | 10 % max | 2.73 % | 6.13 % | 6.74 % | 4.71 % | gain, commit f3ab1ca |
| dac_dnl: DNL under mismatch, 10 samples a corner | -1 LSB min | worst -0.243 LSB at ss_hot | | | | dac bench |
| DNL at out, nominal run, all 2048 codes | -1 LSB min | -0.0093 LSB | -0.1692 LSB | -0.2356 LSB | -0.0082 LSB | dac bench, `signoff sim` |
| tree_errors: codes off their string level or out of order | 0 max | 0 | 0 | 0 | 0 | dac bench, `signoff sim` |
| power_cal: supply power in calibration mode | 14 mW max | 10.03 mW | | | | calmode |
| lms_bench and lms_reset | 0 | 0 failures, 0 unknown outputs | | | | lms |
| strongarm trim range for 0.2 V of control | | 21 mV | 47 mV | | 20 mV | block run |
| strongarm offset, five seeds | | 3.5 mV rms | | | | block run |

At b9275f5 the regressor mixer's LO replica ran 13 % low at ss and ss_hot,
after its quad went to a quarter of the ifmix quad for R6. Commit f3ab1ca
widened the replica source and cut its margin resistor, and the bias row
above is from the gain bench of that commit. The stage rows do not depend on
that replica, because the regressor mixers are powered down while codes are
held.

The drawn core passes `make core` (`signoff run signoff/vdelay.toml`): zero
DRC errors in the kit's KLayout deck and in Magic, an LVS match, the planted
finger slip caught by LVS, 12589 um2 and 474 fF of extracted wiring. Its
picture is `doc/vdelay_layout.png`.

The phase, gain and dac benches were also run once at eight crossed corners
inside the specification's supply and temperature ranges, outside CI, with
`make crossed` on commit fbcd178, whose ifmix, bias, vdelay and regmix are
still the first cut's (the repairs of this README were made beside it), so
the table describes the first cut and must be made again on the repaired
stage. `doc/crossed.md` holds the generated table.
Six rows were missed there. phase_span fell to 17.62 deg at ff_low_hot (ff,
1.62 V, 85 C, passives low) and 16.55 deg at fs_hot (fs, 1.8 V, 85 C).
gain_trim fell to 0.711 dB at ff_low_hot, 1.294 dB at fs_cold, 0.558 dB at
fs_hot and 1.453 dB at ss_rc_low (ss, 1.62 V, -40 C, passives low). The DAC
rows held at every crossing. strongarm, regmix and antialias have no short
bench of their own, so they were not run at the crossings.

## 2. Simulation time

The stage holds 1057 MOSFETs against a budget of 1200, of which the three
DACs take 759. One ngspice process runs each stage sample: ngspice's command
pipe stops the transient at the end of each window, the bench reads the
window's measures, alters the preset sources and resumes, so the
characterisation, the check at the solved codes and the IRR window share
one operating point and one draw. Each run sets `xtrtol=7` and reltol 1e-3,
with a maximum step of 0.2 ns.

A stage run simulates 1.135 us of the whole stage: 50 ns with the tone on
the I input alone, three characterisation windows of 100 ns, one window at
the solved codes, and a 500 ns IRR window after 50 ns. At tt without a seed
three more windows add 1.745 us (DAC_P one LSB up and down in the same
process, and the mid-code run beside it). The table below counts the
whole-stage microseconds of CI against the budget of 25.

| Bench | Runs | Whole-stage us |
|---|---|---|
| stage | 4 corners and 12 samples | 18.2 |
| stage, extra runs at tt | 1 | 1.7 |
| calmode | 1 | 1.25 |
| total | | 21.2 |

The stage bench at tt without samples was timed beside the first cut's
(commit 5f67927), both started together on one machine with other runs
beside them: the first cut took 2012 s of user CPU and this bench 530 s
(before the drawn core and the optran operating point), 3.8 times less
against the target of three.

The reference runs (`make reference`, reltol 1e-5 and a maximum step of
0.1 ns, holding the normal run's codes) give the numerical error of the
image phasor, as a fraction of the desired amplitude, against the target of
3e-4. The table below gives each comparison with the commit it ran on.

| Run | Normal run | Reference run | Difference |
|---|---|---|---|
| tt, commit e8f6bb7 (schematic core) | 7.972e-4 + 4.641e-4 j | 5.302e-4 + 4.490e-4 j | 2.67e-4 |
| tt, commit b9275f5 (drawn core) | 7.023e-4 - 1.264e-3 j | 7.174e-4 + 1.155e-4 j | 1.38e-3 |
| ss_hot, commit b9275f5 | 8.181e-4 - 5.708e-4 j | 1.119e-3 - 3.791e-4 j | 3.56e-4 |
| ss_hot sample 2, commit b9275f5 | 3.178e-3 - 1.843e-3 j | 1.896e-3 - 3.045e-3 j | 1.76e-3 |

The target is met only by the schematic core at tt. With the drawn core the
stage's own deck sits up to 1.8e-3 from the reference, so an IRR near 50 dB
carries about 2 dB of numerical error and one near 60 dB more. A maximum
step of 0.1 ns at reltol 1e-3 (the held runs of `make reference`) read
2.48e-4 at tt but 7.2e-4 at ss_hot, so the step alone does not close it,
and a tighter reltol costs more CPU than CI's budget has left. The row
stands in `signoff/pending` as `stage_accuracy`. The worst stage IRR under
mismatch, 46.97 dB, keeps its 40 dB limit with more margin than this error.

The 1.0 us IRR window of `make window`, in which every tone has whole
cycles, read 56.34 dB at tt on commit b9275f5 against 56.80 dB in the
0.5 us window, a difference of 0.46 dB.

The dac bench's nominal run reads all 2048 codes at the DAC output and took
3.5 min at tt, 3 at ss_hot, 8 at ss and 12 at ff with two runs side by side
(`signoff sim`), and a mismatch sample, which reads 32 operating points,
5 to 25 s.

CI prints its own CPU time before its last line. The clean-clone `.ci/run`
of commit b0f2745 took 45.8 minutes on eight cores and 175.4 core-minutes
of CPU, ending "101 passed, 0 failed" with `SIGNOFF OPEN` for the stage
(every failure pending) and `SIGNOFF PASS` for the drawn core. The CPU time
is within the 200 core-minutes allowed, and the wall time is over the
30-minute aim, so `ci_time` stands in `signoff/pending`. Its stage rows read
IRR 56.02 dB at tt (before 25.56 dB, one LSB up and down 54.53 and
50.76 dB), 53.84 dB at ss, 59.16 dB at ss_hot and 56.43 dB at ff, and
46.82 to 68.61 dB in the twelve samples.

## 3. Commands

Two commands set up and exercise a fresh machine. Both build what they need
(the engine for d_cosim, the Icarus testbench and the drawn core) from
source.

| Command | What it does |
|---|---|
| `make typ` | the stage bench at typical without samples: IRR before and after, with the codes |
| `make check` | every project test, then `signoff run` on each configuration in `signoff/` |
| `make core` | draws the delay core in Magic (`layout/vdelay.tcl`), then `signoff run signoff/vdelay.toml`: DRC, LVS, C-only extraction and the phase span of the extracted core |
| `make reference CORNER=tt` | tight-tolerance stage runs at the codes of `tests/cases/reference_codes.txt` |
| `make window` | the stage at tt with a 1.0 us IRR window |
| `make crossed` | outside CI: the phase, gain and dac benches at eight crossed corners, written to `doc/crossed.md` |

`make bench BENCH=phase CORNER=ss` runs one bench at one corner. A corner
name that the limits file does not hold stops make with the list of known
corners.

The project needs `signoff`, the sign-off tool installed on this machine (see
`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
It also needs ngspice 45 with d_cosim, Icarus Verilog 13, tclsh 8.6 and Magic
with the sky130A PDK, which `.ci/run` checks for.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on sky130A, the top cell `kolweave` and the route cell `wireload` |
| `layout/` | the Magic script that draws the delay core from the kit's device generators |
| `rtl/` | the SS-LMS engine and its ngspice view |
| `benches/` | ngspice decks, the Icarus testbench and the bench sources |
| `scripts/` | Tcl: the stage bench and its pipe session, the solve, measurements, posts, the engine's co-simulation wrapper; the layout picture (Python, KLayout) |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `tests/` | project tests (`tclsh tests/all.tcl`), planted faults, cases |
| `doc/` | datasheet, design review and design failures |
