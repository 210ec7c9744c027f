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

The figures are filled in from the first full sign-off run.

## 2. Commands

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

## 3. Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on sky130A, and the top cell `kolweave` |
| `rtl/` | the SS-LMS engine and its ngspice view |
| `benches/` | ngspice decks, the Icarus testbench and the bench sources |
| `scripts/` | Tcl: the stage bench, deck generators, measurements |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | project tests (`tclsh tests/all.tcl`), planted faults, cases |
| `doc/` | design review and design failures |
