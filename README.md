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

Every figure below is from the schematic (no block is drawn yet), simulated in
ngspice 45 with the sky130A models. Unless a row says otherwise, the figures
come from `make check` (with `signoff run signoff/kolweave.toml`) in a clean
clone of commit c1d7d59. After that run the benches gained an early clock
pulse that applies the engine's reset (see `doc/failures.rst`). The calmode
figures and the ss_hot stage row were run again after that change with
`signoff sim`. The stage figures are read at the codes of the zero-image
point that the bench solves from its characterisation windows, the point an
ideal loop converges to. The model and its calibration are not built yet,
so no row yet carries codes found by the engine itself.

The table below gives the stage rows. Each corner has its nominal run and,
for irr_mismatch, three fixed-seed mismatch samples. In both tables the bound
of a named row is the specification's limit, and the bound of any other
figure is the design target of the plan.

| Row | Bound | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| irr_typ: IRR with stored codes at typical | 45 dB min | 52.63 dB | | | |
| irr_corners: IRR with stored codes | 40 dB min | 52.63 dB | 54.66 dB | 42.96 dB (43.10 dB after the reset change) | 52.15 dB |
| irr_mismatch: worst of three samples (unmet) | 40 dB min | 42.93 dB | 44.40 dB | 28.44 dB | 42.08 dB |
| IRR before calibration, mid codes | printed | 25.87 dB | | | |
| IRR with DAC_P one LSB up and down (D8) | printed | 56.30 and 49.03 dB | | | |
| alias_db, 416 MHz at CMP_E against 4 MHz at bb, nominal (D1) | -60 dB max | -70.76 dB | -75.88 dB | -82.16 dB | -65.84 dB |
| same_draw, bb offset at the operating point of both runs (D9) | 0.01 uV max | 0 in all three samples | | | |

The IRR of each run is read at the codes that the bench solves from three
200 ns characterisation windows (mid codes, DAC_P +32 and DAC_G +128), taking
the image residual as linear in the codes. At ss_hot sample 2 the solve
moves the gain code 835 codes from mid, far beyond its 128-code lever arm,
and reaches 28.44 dB, and ss_hot sample 3 reaches 39.06 dB. irr_mismatch is
therefore unmet and stands in `signoff/pending`. After the reset change
ss_hot sample 2 read 28.17 dB. Every other sample is
between 42.08 and 69.84 dB, and alias_db stays at -64.38 dB or lower in
every sample.

In calmode the engine calibrates from mid codes on the pilot at tt. Over its
seven clocks (the chop toggles at the fourth) the phase code stepped
1024, 1032, 1048 and the gain code 1024, 1008, 992, 1000, both toward the
zero-image point of the tt stage run (1054 and 718), which shows the update
polarities on transistors. The offset code moved from 1024 to 1000.

The block figures below come from the block benches of the same run, unless
the last column names a block run.

| Row or figure | Bound | tt | ss | ss_hot | ff | Source |
|---|---|---|---|---|---|---|
| phase_span: delay-cell span about mid code | 25 deg min | 30.17 deg | 35.49 deg | 33.81 deg | 26.59 deg | phase bench |
| step_deg: relative phase a code near mid (D3) | 0.1 deg max | 0.074 | 0.098 | 0.090 | 0.062 | phase bench |
| fast and slow path amplitude ratio (D6) | 0.9 to 1.1 | 1.015 | 0.992 | 1.007 | 1.018 | phase bench |
| least input-pair Vds - Vdsat over an LO cycle (D4) | 50 mV min | 121 mV | 120 mV | 77 mV | 175 mV | phase bench |
| gain_trim: gain trim about nominal | 1.5 dB min | 1.518 dB | 1.692 dB | 1.526 dB | 1.573 dB | gain bench |
| steered tail margin, codes 0, 1024, 2047 (D3) | 50 mV min | 656 mV | 339 mV | 429 mV | 886 mV | gain bench |
| steered tail current spread over those codes | 10 % max | 0.21 % | 0.42 % | 0.31 % | 0.16 % | gain bench |
| dac_dnl: DNL under mismatch, 10 samples a corner | -1 LSB min | worst -0.243 LSB at ss_hot | | | | dac bench |
| DNL at out, nominal run, all 2048 codes | -1 LSB min | -0.0093 LSB | -0.1692 LSB | -0.2356 LSB | -0.0082 LSB | dac bench, `signoff sim` |
| tree_errors: codes off their string level or out of order | 0 max | 0 | 0 | 0 | 0 | dac bench, `signoff sim` |
| power_cal: supply power in calibration mode | 14 mW max | 9.53 mW | | | | calmode bench, after the reset change |
| lms_bench and lms_reset | 0 | 0 failures, 0 unknown outputs | | | | lms bench |
| strongarm trim range for 0.2 V of control | | 21 mV | 47 mV | | 20 mV | block run |
| strongarm offset, five seeds | | 3.5 mV rms | | | | block run |


The phase, gain and dac benches were also run once at eight crossed corners
inside the specification's supply and temperature ranges, outside CI, with
`make crossed` on commit fbcd178. `doc/crossed.md` holds the generated table.
Six rows were missed there. phase_span fell to 17.62 deg at ff_low_hot (ff,
1.62 V, 85 C, passives low) and 16.55 deg at fs_hot (fs, 1.8 V, 85 C).
gain_trim fell to 0.711 dB at ff_low_hot, 1.294 dB at fs_cold, 0.558 dB at
fs_hot and 1.453 dB at ss_rc_low (ss, 1.62 V, -40 C, passives low). The DAC
rows held at every crossing. strongarm, regmix and antialias have no short
bench of their own, so they were not run at the crossings.

## 2. Simulation time

The stage holds 1018 MOSFETs against a budget of 1200, of which the three
DACs take 759. A whole-stage transient of 0.75 us was planned to take about
2.5 minutes on one core. That does not hold. With SPARSE it took 579 s on
one core with one other run beside it, and about 15 to 18 minutes with eight
runs side by side. With KLU and device bypass, which every whole-stage run
now uses, one 0.75 us run took 584 to 667 s with eight runs side by side.
The engine's XSPICE instances alone double the number of time points (see
`doc/failures.rst`), and the three DACs take about four fifths of the device
evaluations.

The table below gives the time of one run of each bench in the clean-clone
run of `make check` with KLU, eight runs side by side on eight cores.

| Bench | Runs | Simulated | Time of one run |
|---|---|---|---|
| stage | 4 corners and 12 mismatch samples | 0.65 us characterisation, then 0.75 us IRR (four IRR runs side by side at tt) | 16 to 19 min |
| calmode | 1 | 1.45 us of the whole stage in calibration | about 16 min alone (after the reset change) |
| phase | 4, and 4 more under the planted fault | 0.76 us of one delay cell, mixer and DAC | 2.5 min |
| gain | 4 | 0.6 us of one mixer, delay cell and DAC | 1.4 min |
| dac | 40 samples and 4 nominal runs | a sample reads 32 operating points, a nominal run all 2048 codes at out | sample 5 s (tt) to 25 s (ss); nominal 3.5 min (tt), 3 min (ss_hot), 8 min (ss), 12 min (ff), two runs side by side |
| lms | 1, and 1 more under the planted fault | Icarus | 3 s |

The whole of `.ci/run` took 50 minutes on eight cores, against an aim of 30.
Its stage runs alone add up to about 280 core-minutes, so on two cores CI
would take well over the 120 minutes allowed. That budget is not met yet.

## 3. Commands

Two commands set up and exercise a fresh machine. Both build what they need
(the engine for d_cosim and the Icarus testbench) from source.

| Command | What it does |
|---|---|
| `make typ` | the stage bench at typical: IRR before and after, with the codes |
| `make check` | every project test, then `signoff run` on each configuration in `signoff/` |
| `make crossed` | outside CI: the phase, gain and dac benches at eight crossed corners, written to `doc/crossed.md` |

`make bench BENCH=phase CORNER=ss` runs one bench at one corner. A corner
name that the limits file does not hold stops make with the list of known
corners.

The project needs `signoff`, the sign-off tool installed on this machine (see
`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
It also needs ngspice 45 with d_cosim, Icarus Verilog 13 and tclsh 8.6, which
`.ci/run` checks for.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on sky130A, and the top cell `kolweave` |
| `rtl/` | the SS-LMS engine and its ngspice view |
| `benches/` | ngspice decks, the Icarus testbench and the bench sources |
| `scripts/` | Tcl: the stage bench, deck generators, measurements |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | project tests (`tclsh tests/all.tcl`), planted faults, cases |
| `doc/` | design review and design failures |
