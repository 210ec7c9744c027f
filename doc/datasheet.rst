.. ----------------------------------------------------------------------------
.. datasheet.rst
.. kolweave second-IF stage datasheet
.. ----------------------------------------------------------------------------

=====================
kolweave datasheet
=====================

1. Design
=========

kolweave is the second downconversion of a 2 GHz Weaver image-reject
receiver on SKY130 (sky130A). It mixes the quadrature first-IF signals with
quadrature LO2 at 205 MHz in two Gilbert mixers whose currents sum in one
resistive load. The desired tone at 209 MHz lands at 4 MHz at bb, and its
image at 211 MHz cancels. LO2 reaches each mixer through a variable-delay
cell, and the Q mixer carries an auxiliary mixer whose steered tail trims
its gain. Every analog block is hand-written SPICE.

The image rejection rests on the phase and gain match of the two paths,
which three 11-bit DACs trim. DAC_P sets the LO2 phase of the two paths,
DAC_G the gain of the Q path and DAC_O the offset of the error comparator.
A sign-sign LMS engine sets the three codes at start-up from the signs of the
error at bb and of two regressors, then holds them and powers the
calibration path down.

In normal operation the stage is reset and then calibrates with calibrate
asserted, while the first-IF inputs carry a negative-sequence pilot at
211.1 MHz, 30 mV peak at each input. The pilot sits on the image side and
lands at 6.1 MHz at bb. The
regressor mixers MX1 and MX2 take their LO from D3, a third delay cell
controlled as D2, and three StrongARM comparators behind antialias cells
pass the signs of the error and the two regressors to the engine. After
6000 clocks of the 5 MHz clock the engine raises cal_done and holds the
codes, and the stage then converts the first IF with the held codes. The
codes can be read back on code_phase, code_gain and code_offset, and stored
codes can be loaded through the preset inputs (section 8). The block
diagram below shows the signal path and the calibration loop.

.. code-block:: text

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

Blocks
------

The top cell ``kolweave`` contains no devices, only instances of the blocks
below, of the route cell ``wireload`` (section 5) and of the engine
(section 6). Currents are design values at 1.8 V and 27 C, taken from the
schematic block runs that made the first cut.

.. list-table::
   :header-rows: 1

   * - Cell
     - Instances
     - MOSFETs each
     - Function
   * - ifin
     - 2
     - 0
     - 2 pF MIM coupling and 20 kohm bias onto the mixer gate common mode
   * - ifmix
     - 2
     - 33
     - Gilbert mixer, 1.0 mA tail, 86 % PMOS bleed, auxiliary mixer at 0.3 of
       the main current with a degenerated PMOS steering pair, AC-coupled LO
       with a replica common mode, cascoded bias feeds
   * - bbload
     - 1
     - 0
     - 1.6 kohm res_high_po a side, 0.82 pF across and 1.5 pF to ground a
       side
   * - vdelay
     - 3
     - 27
     - AC-coupled input, fast path and slow path (active and passive pole
       with MOS capacitors) summed in a 3 kohm load, steered tail, mirrors
       on replicas of the pair devices
   * - regmix
     - 2
     - 25
     - Gilbert mixer at 0.25 mA, LO polarity swap at the quad gates, load pole
       matched to bbload
   * - antialias
     - 3
     - 2
     - 9.8 pF coupling to the comparator common mode, two RC sections, NMOS
       start-up hold of the coupled nodes (off in the error path)
   * - strongarm
     - 3
     - 28
     - PMOS-input StrongARM with a PMOS trim pair, NOR latch, enable gating
       the clock
   * - dac11
     - 3
     - 253
     - 32-segment res_high_po string, 65-device triode fine string with
       compensated ends, NMOS switch trees on the tap indices
   * - bias
     - 1
     - 23
     - mirrors from the 20 uA iref pin with a cascoded feed, replica gate
       common mode, comparator common mode, 25 uA DAC strings

The stage holds 1069 MOSFETs, of which the three DACs take 759.

Drawn delay core
----------------

One vdelay is drawn by ``layout/vdelay.tcl`` in Magic from the kit's device
generators, one generator cell a finger, in a single row. The steering pair
and its replica, the steering tail about its reference and the NMOS mirrors
are placed in common centroid. The limiting, slow and fast pairs are three
interdigitated groups with dummies at each end. The delay-pole resistors and
the matched MOS load capacitors sit between the limiting and slow pairs, and
the output loads next to the fast pair, which keeps the mid, dly and out
nodes local. Each net takes one metal-3 track at the height of its pads,
over the cells, with a metal-2 drop from each pad. The two sides of mid, dly
and out keep their tracks 2 um apart, and the output tracks run side by side
over the same span. All ports are labelled on metal 3.

Because LVS admits no ideal capacitor, the schematic carries no inner
wire-load estimates. The stage's sign-off configuration takes the layout of
the core, so all stage rows run on the extracted core.

The steering degeneration is l = 4.25 um (3 um in the first drawing), which
keeps one code under 0.1 degree at ss once the extracted wiring lengthens
the slow path. The table below gives the figures of ``make core`` on commit
b9275f5 (DRC, LVS and C-only extraction, then the phase bench on the
extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_hot
     - ff
   * - DRC (KLayout deck and Magic), LVS (netgen)
     - 0 errors, match
     -
     -
     -
   * - Area, extracted wiring
     - 12589 um2, 474 fF
     -
     -
     -
   * - phase_span (limit 25 deg)
     - 31.72 deg
     - 37.43 deg
     - 34.53 deg
     - 28.57 deg
   * - step_deg (target 0.1 deg)
     - 0.0759
     - 0.0949
     - 0.0868
     - 0.0652
   * - mixer_step_deg (the mixer's phase at bb)
     - 0.134
     - 0.188
     - 0.142
     - 0.115
   * - fast to slow amplitude ratio (target 0.9 to 1.1)
     - 0.944
     - 0.924
     - 0.938
     - 0.951
   * - least input-pair Vds - Vdsat (target 50 mV)
     - 126 mV
     - 127 mV
     - 91 mV
     - 176 mV

The earlier drawings, with the degeneration at 3 um, missed the step target
at ss in the phase bench on their extracted core (0.135, 0.109 and 0.1055 in
three attempts). Under the present phase bench 3.25 um gave 0.1043 and
3.75 um gave 0.0994, and 4.25 um was kept for margin.


2. Pins
=======

The table below lists the ports of the top cell ``kolweave`` in netlist
order. Buses are given most significant bit first. Digital pins swing from
vss to vdd.

.. list-table::
   :header-rows: 1

   * - Pin
     - Width
     - Direction
     - Function
   * - vdd
     - 1
     - supply
     - positive supply, 1.8 V nominal
   * - vss
     - 1
     - supply
     - ground
   * - iref
     - 1
     - in
     - reference current, 20 uA drawn from vdd into the pin, which the bias
       block mirrors to every bias current
   * - lo2_i_p, lo2_i_n
     - 2
     - in
     - LO2 I phase, differential, to D1 and the I mixer
   * - lo2_q_p, lo2_q_n
     - 2
     - in
     - LO2 Q phase, differential, lags lo2_i by 90 degrees, to D2 and the Q
       mixer, and to D3 and the regressor mixers
   * - if_i_p, if_i_n
     - 2
     - in
     - first-IF I input, differential, AC-coupled to the I mixer and MX1
   * - if_q_p, if_q_n
     - 2
     - in
     - first-IF Q input, differential, AC-coupled to the Q mixer and MX2
   * - clk
     - 1
     - in
     - 5 MHz calibration clock of the engine and the three comparators
   * - reset_n
     - 1
     - in
     - asynchronous reset, active low, to mid codes
   * - calibrate
     - 1
     - in
     - high runs calibration after reset, low holds the codes
   * - preset
     - 1
     - in
     - high loads the preset codes at a rising clock edge
   * - preset_phase10..0
     - 11
     - in
     - preset code of DAC_P
   * - preset_gain10..0
     - 11
     - in
     - preset code of DAC_G
   * - preset_offset10..0
     - 11
     - in
     - preset code of DAC_O
   * - bb_p, bb_n
     - 2
     - out
     - second-IF output, differential, across the bbload resistors
   * - cal_done
     - 1
     - out
     - high once calibration has ended, low from reset
   * - code_phase10..0
     - 11
     - out
     - readback of the DAC_P code
   * - code_gain10..0
     - 11
     - out
     - readback of the DAC_G code
   * - code_offset10..0
     - 11
     - out
     - readback of the DAC_O code


3. Operating conditions
=======================

The stage is specified over the supply and temperature ranges below. The
signal conditions are those that the testbenches apply through their bench
sources, and the characteristics in section 4 hold for them.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.62 to 1.98 V, 1.8 V nominal
   * - Temperature
     - -40 to 85 C
   * - Reference current into iref
     - 20 uA from vdd
   * - LO2 at lo2_i and lo2_q
     - 205 MHz, lo2_q lagging lo2_i by 90 degrees, 0.2 V peak a side about
       vdd/2, through 50 ohm
   * - First-IF desired tone
     - 209 MHz, positive sequence (Q lagging I by 90 degrees), 10 mV peak
       differential through 50 ohm
   * - First-IF image tone
     - 211 MHz, negative sequence, 10 mV peak differential through 50 ohm
   * - Pilot during calibration
     - 211.1 MHz, negative sequence, 30 mV peak differential at each input,
       through 50 ohm
   * - First-IF error at the Q input
     - +0.5 dB (5.296 mV against 5 mV a side) and +5 degrees
   * - Calibration clock at clk
     - 5 MHz, vss to vdd, through 50 ohm
   * - Load at bb
     - 0.2 pF a side to ground (the next stage)

The four sign-off corners are given in the table below. The tt corner takes
the kit's typical resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - typical
   * - ss
     - ss
     - 1.62
     - -40
     - high
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
     - high
   * - ff
     - ff
     - 1.98
     - -40
     - low
     - low


4. Characteristics
==================

The characteristics below come from the last sign-off run of the stage at
the four sign-off corners.

.. characteristics: generated by make datasheet (scripts/datasheet.tcl) from the last signoff run

The table below is generated by ``make datasheet`` from the sign-off run in build/signoff/kolweave of the tree at commit 441f449.

.. list-table:: Characteristics at the sign-off corners
   :header-rows: 1

   * - Characteristic
     - Source
     - Limit
     - tt
     - ss
     - ss_hot
     - ff
   * - IRR after calibration, IRR before beside it
     - model with the engine, cal
     - 50 dB min
     - 69.84 dB (25.43 dB before)
     - 57.14 dB (25.60 dB before)
     - 82.86 dB (25.46 dB before)
     - 65.89 dB (25.51 dB before)
   * - Convergence time, every code within 2 LSB
     - model with the engine, cal
     - 1.2 ms stretch
     - 0.483 ms
     - 0.505 ms
     - 0.495 ms
     - 0.491 ms
   * - Calibrated codes (phase, gain)
     - model with the engine, cal
     - 
     - 1061, 786
     - 1050, 815
     - 1059, 788
     - 1068, 761
   * - Regressor amplitude at the comparators, pilot
     - model with the engine, cal
     - 
     - 40.30 mV
     - 43.26 mV
     - 34.21 mV
     - 45.29 mV
   * - Regressor amplitude over comparator and mixer offset, weaker regressor, offset at its bracket's far end: nominal run (worst of three mismatch samples)
     - transistors, stage
     - 3 min
     - 11.63 (0.00)
     - 10.99 (5.90)
     - 10.11 (0.00)
     - 19.00 (0.00)
   * - CMP_E trip code with no input, trim step
     - transistors, cal burst
     - 
     - 973.0, 34.80 uV
     - 1122.9, 27.67 uV
     - 967.5, 36.25 uV
     - 998.8, 17.55 uV
   * - CMP_X1 and CMP_X2 offsets (bracket widths)
     - transistors, cal burst
     - 
     - 0.45 (3.65), 0.53 (2.20) mV
     - 0.97 (3.22), -0.95 (3.31) mV
     - 0.66 (3.03), 0.63 (1.68) mV
     - 0.18 (2.83), 0.43 (2.75) mV
   * - IRR at the calibration's own codes, the model's beside it
     - transistors, extracted delay core, stage, 0.1 ns step
     - 50 dB min
     - not resolved at reltol 1e-3 (model 69.84 dB)
     - not resolved at reltol 1e-3 (model 57.14 dB)
     - not resolved at reltol 1e-3 (model 82.86 dB)
     - 48.70 dB (model 65.89 dB)
   * - Model's code error at those codes (phase, gain)
     - transistors, stage
     - 
     - 2.08, -17.27 LSB
     - 0.85, -3.80 LSB
     - -0.06, 10.47 LSB
     - 3.77, -21.70 LSB
   * - D2 against D3 at the LO ports, regressors running
     - transistors, stage
     - 2 deg max
     - 0.73 deg
     - 0.56 deg
     - 0.79 deg
     - 0.54 deg
   * - IRR with the model's codes, worst of three mismatch samples
     - transistors, extracted delay core, stage
     - 40 dB min
     - 49.32 dB
     - 44.41 dB
     - 48.28 dB
     - 47.60 dB
   * - Phase span about mid code
     - extracted delay core, phase
     - 25 deg min
     - 31.72 deg
     - 37.43 deg
     - 34.53 deg
     - 28.57 deg
   * - Gain trim about nominal
     - schematic, gain
     - 1.5 dB min
     - 1.976 dB
     - 2.217 dB
     - 2.023 dB
     - 1.937 dB
   * - DAC DNL, worst of ten mismatch samples, untrimmed
     - schematic, dac
     - -1 LSB min
     - -0.0574 LSB
     - -0.1781 LSB
     - -0.2428 LSB
     - -0.0444 LSB
   * - DAC DNL at out, nominal, untrimmed
     - schematic, dac
     - 
     - -0.0093 to 0.2109 LSB
     - -0.1692 to 0.2401 LSB
     - -0.2356 to 0.0266 LSB
     - -0.0082 to 0.3891 LSB
   * - DAC INL at out, nominal, untrimmed
     - schematic, dac
     - 
     - -0.274 to 0.002 LSB
     - -0.490 to 0.002 LSB
     - -0.509 to 0.000 LSB
     - -0.382 to 0.083 LSB
   * - Supply power in calibration mode
     - transistors, extracted delay core, calmode
     - 14 mW at tt
     - 10.03 mW
     - not run
     - not run
     - not run

The table below compares the model's IRR with the transistors' at typical with
the same codes, from the stage run at tt of the same sign-off run. Row
model_agree reads the worst difference of the first five sets, 1.04 dB,
against the specification's limit of 3 dB.

.. list-table:: Model against transistors at typical
   :header-rows: 1

   * - Codes
     - Model
     - Transistors
     - Difference
   * - mid codes
     - 25.43 dB
     - 25.92 dB
     - -0.49 dB
   * - DAC_P +32
     - 30.62 dB
     - 29.58 dB
     - +1.04 dB
   * - DAC_P -32
     - 28.17 dB
     - 28.18 dB
     - -0.01 dB
   * - DAC_G +300
     - 26.97 dB
     - 27.42 dB
     - -0.45 dB
   * - DAC_G -300
     - 28.10 dB
     - 28.69 dB
     - -0.59 dB
   * - calibrated codes
     - 69.84 dB
     - not resolved at reltol 1e-3
     - not resolved at reltol 1e-3

.. end of characteristics

Four plots, drawn by ``make datasheet``, show the main curves.

.. figure:: cal_irr.png

   IRR against calibration time at each corner. Behavioural model
   calibrating with the engine, from the cal bench's runs of the same
   sign-off run (``make cal`` runs one corner).

.. figure:: phase_code.png

   LO phase at the I mixer's port against DAC_P code at each corner.
   Extracted delay core, from the phase bench of the same sign-off run.

.. figure:: dac_dnl.png

   DNL against code at tt over all 2048 codes. Schematic, from the dac
   bench's nominal run at tt of the same sign-off run.

.. figure:: vdelay_layout.png

   The drawn delay core. Layout, drawn in Magic by ``make core``.

Input-referred noise has not been estimated. No .noise run has been made,
and such a run will give an estimate only, because ngspice has no periodic
noise analysis. Area is reported for the drawn delay core alone
(12589 um2), because the rest of the stage is not drawn.

Static transfer
---------------

The dac bench reads each code at out, beside the fine-string level that the
code selects, in the nominal run at each corner. A code whose output lies
more than 0.1 LSB from its string level, or not above the output of the code
before, counts as a tree error. The mismatch samples read the 64 fine-string
nodes at one operating point a segment, because the tree passes the selected
node whatever the draw. The string ends are held at 0.10 and 0.50 V through
1 kohm, as the bias block sets them. The table below gives the nominal runs
(``signoff sim signoff/kolweave.toml dac --corner CORNER --samples 0``) on
the schematic, with the DAC untrimmed.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL min at out (LSB)
     - DNL max (LSB)
     - INL min and max (LSB)
     - LSB (uV)
     - Tree errors
     - Largest offset of out from its string level (LSB)
   * - tt
     - -0.0093
     - 0.2109
     - -0.274, 0.002
     - 195.26
     - 0
     - below 0.00001
   * - ss
     - -0.1692
     - 0.2401
     - -0.490, 0.002
     - 197.38
     - 0
     - below 0.00001
   * - ss_hot
     - -0.2356
     - 0.0266
     - -0.510, 0.000
     - 198.46
     - 0
     - 0.00067
   * - ff
     - -0.0082
     - 0.3891
     - -0.382, 0.083
     - 191.05
     - 0
     - below 0.00001

The dac_dnl row is judged on the ten mismatch samples of each corner, which
the dac bench runs on the schematic. At tt they reach -0.0574 LSB at worst.

DAC window and control senses
-----------------------------

The DAC strings run from about 0.10 V to 0.49 V at tt, so NMOS switches pass
all taps and all control pairs are PMOS. Each DAC gives its output and the
string's centre tap (mid). The table below gives the senses that the
engine's polarities rest on.

.. list-table::
   :header-rows: 1

   * - DAC
     - Drives
     - A higher code
   * - DAC_P
     - D1 as (out, mid), D2 and D3 as (mid, out)
     - delays LO_I and advances LO_Q
   * - DAC_G
     - IFMIX_Q gain pair as (out, mid), IFMIX_I at (mid, mid)
     - raises the Q mixer's conversion gain
   * - DAC_O
     - CMP_E trim pair as (out, mid), CMP_X1 and CMP_X2 at (mid, mid)
     - adds a positive offset to CMP_E, so its output is high more often


5. Wire loads
=============

The routes between blocks are estimated from the floorplan sketch below, at
about 0.1 fF/um on metal 2 or 3, and sit in one cell, ``wireload``, that the
top cell instances. They stay when a block is drawn and extracted. The inner
wires of a block and the bottom plates of its MIM capacitors sit in the
block's own file.

.. code-block:: text

      D1        D2      MX1  D3  MX2        column of three comparators
      |80 um    |80 um    \40|40/            with their antialias cells
    IFMIX_I   IFMIX_Q                        (AA_E, AA_1, AA_2)
        \       /
         BBLOAD ---- 200 um of bb ---- AA_E
      DAC_P (spans D1 to D3)  DAC_G (both mixers)  DAC_O (comparators)
      BIAS at the left edge, the engine's standard cells at the right

The table below gives the estimate of each route in ``wireload``.

.. list-table::
   :header-rows: 1

   * - Nets
     - Route
     - Load a net
   * - lo_i, lo_q (each side)
     - D1 to IFMIX_I, D2 to IFMIX_Q, 80 um
     - 8 fF
   * - lo_x (each side)
     - D3 midway between MX1 and MX2, 40 um to each
     - 8 fF
   * - rf_i, rf_q (each side)
     - input cell to an IF mixer and a regressor mixer, 150 um
     - 15 fF
   * - bb_p, bb_n
     - mixers past BBLOAD to AA_E, 200 um
     - 20 fF
   * - x1, x2 (each side)
     - regressor mixer to its antialias cell, 60 um
     - 6 fF
   * - e, r1, r2 (each side)
     - antialias cell to its comparator, 40 um
     - 4 fF
   * - dac_phase, dac_phase_mid
     - across the three delay cells, 200 um
     - 20 fF
   * - dac_gain, dac_gain_mid
     - to both IF mixers, 150 um
     - 15 fF
   * - dac_offset, dac_offset_mid
     - to the three comparators, 120 um
     - 12 fF
   * - clk
     - to the three comparators, 150 um
     - 15 fF

D3 drives two regressor LO ports, each with half the switching quad,
coupling capacitor and swap switches of an ifmix LO port. Its route equals
that of D2, and the three delay cells therefore see the same load.

Inner wires
-----------

Until a block is drawn, its inner wires are capacitors to vss in its own
file, each a route length from a floorplan sketch at 0.1 fF/um on metal 2
or 3. A MIM capacitor whose bottom plate is not on vss carries that plate's
parasitic, 12.4 aF/um2 and 41 aF/um of edge on metal 3. The table below gives
the estimates of each block that carries them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sketch
     - Wire loads
     - Bottom plates
   * - ifmix
     - 180 x 120 um
     - 12 fF on each quad source node, 4 to 6 fF on the tail, LO gate and
       output nodes, 20 fF on the PMOS bias line
     - 5.2 fF on each LO gate
   * - regmix
     - 110 x 80 um
     - 6 fF on each quad source node, 3 to 6 fF elsewhere
     - 5.2 fF on each coupled LO node, 8.1 fF on out_n
   * - bbload
     - 70 x 60 um
     - 6 fF a side
     - 4.9 fF a side
   * - bias
     - 120 x 60 um
     - 12 fF on the PMOS reference line, 3 to 4 fF elsewhere
     - none, the decoupling plates sit on vss

DAC inner wires
---------------

The inner wires of dac11 are estimated from a floorplan sketch at 0.1 fF/um
on metal 2 and 3. The coarse string is a column at a 10 um pitch with the
even and odd trees beside it, and the fine string is a row at a 2.5 um pitch
with its tree below. Nets shorter than 10 um are left out. The table below
gives the estimates.

.. list-table::
   :header-rows: 1

   * - Nets
     - Length (um)
     - Load each (fF)
   * - taps, bottom and top to their first switches
     - 20
     - 2
   * - even tree levels 1 to 3
     - 40, 80, 160
     - 4, 8, 16
   * - even tree level 4 (even_low) and even
     - 320, 60
     - 32, 6
   * - odd tree levels 1 to 3
     - 40, 80, 160
     - 4, 8, 16
   * - odd
     - 220
     - 22
   * - fine tree levels 2 to 5
     - 10, 20, 40, 80
     - 1, 2, 4, 8
   * - out, mid
     - 80, 100
     - 8, 10


6. Logic
========

The calibration engine ``sslms_engine`` is synchronous logic on the rising
edge of clk with an asynchronous active-low reset. In the stage's
simulations it runs in d_cosim behind bridges in which a level input within
50 mV of half supply reads as unknown. In d_cosim the engine takes its
asynchronous reset only at a falling edge of reset_n or at a rising clk edge
while reset_n is low, so a deck that holds reset_n low from time zero gives
a clock edge during reset.

Ports
-----

The table below gives the ports of the engine.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Function
   * - clk, reset_n
     - 1
     - in
     - 5 MHz clock, asynchronous reset to mid codes
   * - calibrate
     - 1
     - in
     - 1 runs calibration, 0 holds the codes
   * - preset, preset_phase, preset_gain, preset_offset
     - 1, 11, 11, 11
     - in
     - load codes at a clock edge, ahead of any update
   * - sign_error, sign_x1, sign_x2
     - 1 each
     - in
     - outputs of CMP_E, CMP_X1 and CMP_X2
   * - chop, chop_b, enable, settle, cal_done
     - 1 each
     - out
     - regressor LO polarity, power-down, hold of the regressor paths'
       antialias coupling, status
   * - code_phase, code_gain, code_offset
     - 11 each
     - out
     - readback
   * - select_*, select_b_*
     - 15 each, six
     - out
     - even tap (5 bits), odd tap (4 bits) and fine code (6 bits, reversed on
       odd segments), with complements

Registers
---------

The table below gives the registers and counters of the engine with their
design widths and reset values, as the RTL declares them. chop_b, the codes
and the DAC selects are decoded from these without further state.

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Reset value
     - Function
   * - acc_phase, acc_gain, acc_offset
     - 14 each
     - 8192 (mid code 1024)
     - phase, gain and offset accumulators, saturating at 0 and 16383
   * - chop_count
     - 4
     - CHOP_START (0)
     - chop window counter, toggles chop when it reads 15
   * - chop
     - 1
     - 0
     - regressor LO polarity
   * - chop_last, chop_before
     - 1 each
     - 0
     - chop delayed by one and by two clocks, to skip the first clock after a
       toggle
   * - step_log
     - 3
     - FIRST_STEP_LOG (6)
     - gear, the step size as a power of two, less one every 512 clocks
       down to 0
   * - clock_count
     - 13
     - 0
     - clocks of calibration, ends calibration after 6000
   * - enable
     - 1
     - 0
     - powers the regressor mixers and the comparators, follows calibrate
       until cal_done
   * - enable_last
     - 1
     - 0
     - enable at the edge before
   * - settle
     - 1
     - 1
     - holds the regressor paths' antialias coupling at its common mode,
       falls SETTLE_CLOCKS edges after enable rises, rises when enable is low
   * - settle_count
     - 2
     - 0
     - edges of enable while settle is high
   * - settle_last
     - 1
     - 1
     - settle at the edge before; a decision taken while it was high is not
       used
   * - cal_done
     - 1
     - 0
     - calibration ended, cleared only by reset
   * - error_q, x1_q, x2_q
     - 1 each
     - 0
     - sign registers of sign_error, sign_x1 and sign_x2
   * - chop_q
     - 1
     - 0
     - chop in force when the registered signs were decided
   * - usable_q
     - 1
     - 0
     - the registered signs may update the accumulators

Parameters
----------

The engine's parameters and their values in the stage are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Function
   * - PHASE_POLARITY
     - -1
     - the phase code steps down when the error and x1 signs agree
   * - GAIN_POLARITY
     - -1
     - the gain code steps down when the error and x2 signs agree
   * - OFFSET_POLARITY
     - +1
     - the offset code steps down on a high error sign
   * - CAL_CLOCKS
     - 6000
     - length of calibration in clocks
   * - CHOP_PERIOD
     - 16
     - clocks between chop toggles
   * - GEAR_PERIOD
     - 512
     - clocks between halvings of the step
   * - FIRST_STEP_LOG
     - 6
     - first step of 2 to the power 6 (64) accumulator counts
   * - CHOP_START
     - 0
     - reset value of the chop window counter
   * - SETTLE_CLOCKS
     - 3
     - edges after enable rises for which settle holds the regressor paths'
       antialias coupling (600 ns at 5 MHz)

The calmode bench builds the engine with CHOP_START at 13, which makes the
chop toggle at the fourth clock of its short run. Note that the chop window
counter wraps at 16 and the gear compares the low nine bits of the clock
counter, so other values of CHOP_PERIOD or GEAR_PERIOD need those counters
changed.


7. Calibration sequence
=======================

The engine acts on the rising edges of the 5 MHz clock. A calibration runs
as follows:

#. While reset_n is low, the three accumulators hold 8192, which sets each
   DAC to the mid code 1024, and enable and cal_done are low.
#. With calibrate high after reset, enable rises at the next clock edge. It
   powers up MX1 and MX2 and lets the three comparators clock. settle,
   high from reset, holds both coupled nodes of the regressor paths'
   antialias cells at their common mode while MX1 and MX2 power up, and
   falls at the third edge after enable rises. Without it the mixers'
   power-up step and start-up drift would decay through the coupling's
   1 us time constant into the regressor comparators.
#. At each edge the sign registers take the three comparator signs, each
   decided at the edge before, together with the chop value in force when
   they were decided. The engine undoes the regressors' chop with that value.
#. The chop toggles every 16 clocks. The first clock after each toggle is
   skipped, as are the clocks until the first decision taken after settle
   has fallen, a clock with an unknown sign and a clock with preset high.
#. Each usable sample steps the three accumulators up or down by the sign
   products and the polarities (see Update polarities below). The step
   starts at 64 counts and halves every 512 clocks down to 1 count.
#. The codes are the accumulators rounded to 11 bits, limited to 2047.
#. After 6000 clocks (1.2 ms) cal_done rises and enable falls at the same
   edge. The codes hold from then on. MX1, MX2 and the comparators draw no
   current, and the comparator clock, gated by enable inside each
   comparator, stops.

The held codes give the image rejection of section 4 only at the temperature
and supply at which the calibration ran; after either moves, the stage must
be reset and calibrated again.

The table below gives the step over the calibration, in counts of the
accumulator and in LSB of the 11-bit code.

.. list-table::
   :header-rows: 1

   * - Clocks
     - Step (counts)
     - Step (LSB)
   * - 0 to 511
     - 64
     - 8
   * - 512 to 1023
     - 32
     - 4
   * - 1024 to 1535
     - 16
     - 2
   * - 1536 to 2047
     - 8
     - 1
   * - 2048 to 2559
     - 4
     - 1/2
   * - 2560 to 3071
     - 2
     - 1/4
   * - 3072 to 5999
     - 1
     - 1/8

The convergence time of a calibration is the time after which every code
stays within 2 LSB of its final value.

Codes for the transistor runs
-----------------------------

A whole-stage transistor run cannot cover a 1.2 ms calibration, so the codes
that the stage's IRR rows hold come from the behavioural model's calibration
with the engine, whose parameters are read in the first 0.59 us of the same
run, at the same corner and seed. The cal and stage benches run the same
procedure (scripts/codes.tcl) on the same deck, so at a nominal corner both
find the same codes. The table below lists its steps.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Stimulus and codes
     - Read
   * - 35 to 117
     - 211.1 MHz image-type pilot on the I input alone, 10 mV, mid codes,
       half a 6.1 MHz cycle
     - path gain and antialias response at the pilot, at bb and at CMP_E's
       input
   * - 125 to 174
     - 246 MHz image tone on the I input, mid codes
     - I path at 41 MHz at bb
   * - 179 to 314
     - tone on both inputs, phase and gain lever arms (+64 and -512 codes)
     - residual at bb, DAC_O's step at the trim gates
   * - 319 to 384
     - mid codes, regressor mixers settled; settle falls at 319 ns and
       releases the regressor paths' antialias coupling
     - residual at bb, 451 MHz sum product at CMP_E, MX1 and MX2 at their
       comparators, D2 against D3 at the LO ports, regressor mixer DC
   * - 384 to 513
     - 211.1 MHz image-type burst on both inputs, 15 comparator decisions
       8 ns apart, 5 ns each
     - each comparator's offset, CMP_E's trim step, the regressors' gains at
       the pilot
   * - 518 to 583
     - tone on both inputs at the codes of a first model calibration, chop
       in its other state
     - residual at bb, MX1 and MX2 in the other chop state
   * - 589 to 1129
     - normal mode at the final codes (stage bench only)
     - IRR over the last 500 ns

The model's first calibration takes the law from the mid window and the two
lever arms. The window at its codes adds a curvature in each code, and the
model then calibrates again from mid codes over the whole 6000 clocks. The
codes of that second calibration are the ones that the cal bench reports
and the stage holds. The stage then reads IRR at those codes in normal mode,
at a 0.1 ns maximum step at the nominal corners, and prints the model's IRR
at the same codes and the model's code error, a step on the transistors'
residual there in LSB.

The comparators' offsets come from decisions against the inputs at their
pins, each read before the clock's rising edge and taken at the end of the
decision's span most in its favour, so DAC_O still settling and inputs still
moving can only widen the result. The regressor comparators see their
inputs turn through about 263 degrees of the 6.1 MHz beat between the burst
and the LO, which bracketed their offsets to 2.5 to 3.7 mV in the cal runs
at tt, ss, ss_hot and ff (the cal bench, nominal samples). The clock's source carries a point every 50 ps
over each rising edge, because at a 0.2 ns step the simulator does not
resolve the latch's regeneration.

Update polarities
-----------------

During calibration the pilot sits on the image side, so bb carries only the
residual image y = I LO_I + G Q LO_Q. MX2 mixes Q with LO_Q, so its output
x2 has the sign of dy/dG, and with a higher gain code raising G the gain code
must step down when sign(y) and sign(x2) agree. A higher phase code delays
LO_I and advances LO_Q by the same small angle, which changes y by a multiple
of I LO_Q + G Q LO_I. For a negative-sequence pilot both terms equal the
output of MX1 (I mixed with LO_Q), and the phase code must therefore also
step down when sign(y) and sign(x1) agree. A higher offset code makes CMP_E's
output high more often, and the offset code therefore steps down on a high
error sign. This gives the parameters PHASE_POLARITY = -1,
GAIN_POLARITY = -1 and OFFSET_POLARITY = +1. The regressor mixers' sign with
chop low equals that of the IF mixers fed the same signals, which the mixer
runs showed (the chop inverts it by 180.0 degrees).


8. Special cases
================

Bias, feedback and start-up
---------------------------

Every bias current is a mirror copy of the 20 uA iref pin, and every common
mode is set by a replica or a resistor fed from such a copy. The stage holds
no feedback amplifier and no self-biased block, so no stability or start-up
row applies. The table below lists the candidates with the reason for each.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Why it is neither
   * - vdelay input bias from its own delay-stage common mode
     - The common mode of mid_p and mid_n is fixed by the limiting pair's
       tail current and the load resistors, and the input gates only steer
       that tail. While the tail is saturated the gate common mode has near
       zero loop gain back to mid_cm, so the tap is a bias, not a loop.
   * - LO common mode replica in ifmix and regmix
     - A diode-connected replica quad carrying a mirrored current. It has no
       gain stage and one operating point.
   * - Mixer gate common mode replica in the bias block
     - A diode-connected replica input device on a resistor, fed by a mirror.
   * - StrongARM latch
     - A clocked regenerative comparator, reset every clock. Its operating
       point at power-up is set by the enable, which holds it reset.

The gmin stepping of ngspice can end on a false operating point of the
whole stage. In the first cut this was bb near 0.18 V with all bias nodes
off, and at ss after the bias feeds were cascoded it was iref at 5 mV with
bb at 0.07 V. The stage and calmode runs therefore find their operating
point by a transient of 10 us from rest alone (``optran 0 0 0 100n 10u 0``),
which is the stage's power-up with all supplies present. It reaches bb at
1.574 V at tt and 1.355 V at ss. The stage bench refuses a run whose bb
common mode at time zero is below 1.0 V or within 0.1 V of the supply. The
engine's view gives the reset state from time zero, and no DAC output
floats there.

Presets and held codes
----------------------

While preset is high at a rising clock edge, the accumulators load
preset_phase, preset_gain and preset_offset with three zero bits below, and
the codes then equal the preset values. A preset wins over an update at the
same edge, and the signs taken at that edge are not used. Preset acts with
calibrate high or low and after cal_done. The sequencer runs on while preset
is held high, so a run can hold fixed codes with the regressor mixers and
the comparators enabled. The calmode bench loads the mid codes through
preset at its first clock.

Calibrate low
-------------

With calibrate low, enable stays low. The regressor mixers and the
comparators stay powered down, and the codes hold at their reset values
(mid code 1024) or at the last preset. The clock counter does not advance
and cal_done stays low. If calibrate falls during a calibration, enable
falls at the next edge and the sequence stops with its codes, step and
counts held. It resumes from there when calibrate rises again. Once cal_done
is high, only a reset starts a new calibration, and the reset returns the
codes to mid.
