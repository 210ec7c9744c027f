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
ngspice 45 with the sky130A models. The stage figures come from the stage
bench of `signoff run signoff/kolweave.toml` in a clean clone (the run that
ended on 2026-12-19), with the codes at the zero-image point that the bench
solves from its characterisation windows, the point an ideal loop converges
to. The model and its calibration are not built yet, so no row yet carries
codes found by the engine itself.

The table below gives the stage rows. Each corner has its nominal run and,
for irr_mismatch, three fixed-seed mismatch samples.

| Row | Limit | tt | ss | ss_hot | ff | Mismatch samples (worst) |
|---|---|---|---|---|---|---|
| irr_typ: IRR with stored codes at typical | 45 dB min | 52.47 dB | | | | |
| irr_corners: IRR with stored codes | 40 dB min | 52.47 dB | 54.52 dB | 42.94 dB | 49.48 dB | |
| irr_mismatch: IRR with stored codes, 3 samples a corner | 40 dB min | 42.85 dB | 44.49 dB | 28.11 dB (unmet) | 41.95 dB | 28.11 dB, ss_hot sample 2 |
| IRR before calibration, mid codes (printed) | | 25.99 dB | | | | |
| IRR with DAC_P one LSB up and down (printed, D8) | | 59.8 and 48.6 dB | | | | |
| alias_db: 416 MHz at CMP_E against 4 MHz at bb (D1) | -60 dB max | -72.11 dB | -75.86 dB | -82.19 dB | -65.91 dB | -64.51 dB, ff sample 1 |
| same_draw: bb offset at the operating point, both runs (D9) | 0.01 uV max | 0 (three samples) | | | | |

The IRR of each run is read at the codes that the bench solves from three
200 ns characterisation windows (mid codes, DAC_P +32 and DAC_G +128), taking
the image residual as linear in the codes. At ss_hot sample 2 the solve
moves the gain code 835 codes from mid, far beyond its 128-code lever arm,
and lands at 28.1 dB. That row is unmet and stands in `signoff/pending`.


The block figures below come from the block benches of the same run, unless
the last column names a block run.

| Row or figure | Limit | tt | ss | ss_hot | ff | Source |
|---|---|---|---|---|---|---|
| phase_span: delay-cell span about mid code | 25 deg min | 30.17 deg | 35.49 deg | 33.81 deg | 26.59 deg | phase bench |
| step_deg: relative phase a code near mid (D3) | 0.1 deg max | 0.074 | 0.098 | 0.090 | 0.062 | phase bench |
| fast and slow path amplitude ratio (D6) | 0.9 to 1.1 | 1.015 | 0.992 | 1.007 | 1.018 | phase bench |
| least input-pair Vds - Vdsat over an LO cycle (D4) | 50 mV min | 121 mV | 120 mV | 77 mV | 175 mV | phase bench |
| gain_trim: gain trim about nominal | 1.5 dB min | 1.518 dB | 1.692 dB | 1.526 dB | 1.573 dB | gain bench |
| steered tail margin, codes 0, 1024, 2047 (D3) | 50 mV min | 656 mV | 339 mV | 429 mV | 886 mV | gain bench |
| steered tail current spread over those codes | 10 % max | 0.21 % | 0.42 % | 0.31 % | 0.16 % | gain bench |
| dac_dnl: DNL under mismatch, 10 samples a corner | -1 LSB min | worst -0.243 LSB at ss_hot | | | | dac bench |
| power_cal: supply power in calibration mode | 14 mW max | POWER | | | | calmode bench |
| lms_bench and lms_reset | 0 | 0 failures, 0 unknown outputs | | | | lms bench |
| strongarm trim range for 0.2 V of control | | 21 mV | 47 mV | | 20 mV | block run |
| strongarm offset, five seeds | | 3.5 mV rms | | | | block run |


## 2. Simulation time

TIME_TABLE

## 3. Commands

Two commands set up and exercise a fresh machine. Both build what they need
(the engine for d_cosim and the Icarus testbench) from source.

| Command | What it does |
|---|---|
| `make typ` | the stage bench at typical: IRR before and after, with the codes |
| `make check` | every project test, then `signoff run` on each configuration in `signoff/` |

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
