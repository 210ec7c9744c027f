.. ----------------------------------------------------------------------------
.. datasheet.rst
.. kolweave second-IF stage datasheet
.. ----------------------------------------------------------------------------

=====================
kolweave datasheet
=====================

1. Design
=========

kolweave converts quadrature first-IF signals near 205 MHz to a low second IF
with two Gilbert mixers whose currents sum in one resistive load. LO2 reaches
each mixer through a variable-delay cell, and the Q mixer carries an
auxiliary mixer whose steered tail trims its gain. A sign-sign LMS engine
sets the phase, gain and comparator-offset codes at start-up from the signs of
the error at bb and of two regressors, then holds them and powers the
calibration path down. Every analog block is hand-written SPICE on sky130A.

2. Blocks
=========

The top cell ``kolweave`` holds one instance of each block below and no
devices. Currents are at 1.8 V and 27 C, from the block runs that made the
first cut.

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
     - 0
     - 9.8 pF coupling to the comparator common mode, two RC sections
   * - strongarm
     - 3
     - 26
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

The stage holds 1057 MOSFETs, of which the three DACs take 759.

Drawn delay core
----------------

One vdelay is drawn by ``layout/vdelay.tcl`` in Magic from the kit's device
generators, one generator cell a finger, in a single row. The steering pair
and its replica, the steering tail about its reference and the NMOS mirrors
are placed in common centroid. The limiting, slow and fast pairs are three
interdigitated groups with dummies at each end. The delay-pole resistors and
the matched MOS load capacitors sit between the limiting and slow pairs, and
the output loads next to the fast pair, so the mid, dly and out nodes stay
local. Each net takes one metal-3 track at the height of its own pads, over
the cells, with a metal-2 drop from every pad. The two sides of mid, dly and
out keep their tracks 2 um apart, and the output tracks run side by side
over the same span. Every port is labelled on metal 3.

Because LVS admits no ideal capacitor, the schematic carries no inner
wire-load estimates. The stage configuration takes the layout key, so every
stage row runs on the extracted core.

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

The earlier drawings missed the step target at ss (0.135, 0.109, 0.1055 in
three attempts) with degeneration at 3 um. 3.25 um gave 0.1043 and 3.75 um
0.0994 under the present phase bench, and 4.25 um was kept for margin.


3. DAC window and control senses
================================

The DAC strings run from about 0.10 V to 0.49 V at tt, so NMOS switches pass
every tap and every control pair is PMOS. Each DAC gives its output and the
string's centre tap (mid). The senses in the table below are those that the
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

Static transfer
---------------

The dac bench reads every code at out, beside the fine-string level that the
code selects, in the nominal run at each corner. A code whose output lies
more than 0.1 LSB from its string level, or not above the output of the code
before, counts as a tree error. The mismatch samples read the 64 fine-string
nodes at one operating point a segment, because the tree passes the selected
node whatever the draw. The string ends are held at 0.10 and 0.50 V through
1 kohm, as the bias block sets them. The table below gives the nominal runs
(``signoff sim signoff/kolweave.toml dac --corner CORNER --samples 0``) on the
schematic, DAC figures untrimmed.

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

dac_dnl is judged on the ten mismatch samples of each corner. At tt they
reach -0.0574 LSB at worst.

Wire loads
----------

The inner wires of dac11 are estimated from a floorplan sketch at 0.1 fF/um
on metal 2 and 3. The coarse string is a column at a 10 um pitch with the
even and odd trees beside it, and the fine string is a row at a 2.5 um pitch
with its tree below. The table below gives the estimates. Nets shorter than
10 um are left out.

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

4. Calibration engine
=====================

The engine runs on the 5 MHz clock. It registers the three comparator signs,
undoes the regressors' chop with the chop value in force when each sample was
taken, skips the first clock after every chop toggle, and steps three 14-bit
saturating accumulators. The DACs take the accumulators rounded to 11 bits.
The step starts at 64 counts and halves every 512 clocks down to 1, the chop
toggles every 16 clocks, and calibration ends after 6000 clocks.

Update polarities
-----------------

During calibration the pilot sits on the image side, so bb carries only the
residual image y = I LO_I + G Q LO_Q. MX2 mixes Q with LO_Q, so its output
x2 has the sign of dy/dG, and with a higher gain code raising G the gain code
must step down when sign(y) and sign(x2) agree. A higher phase code delays
LO_I and advances LO_Q by the same small angle, which changes y by a multiple
of I LO_Q + G Q LO_I. For a negative-sequence pilot both terms equal the
output of MX1 (I mixed with LO_Q), so the phase code must also step down
when sign(y) and sign(x1) agree. A higher offset code makes CMP_E's output
high more often, so it steps down on a high error sign. The engine's
parameters are therefore PHASE_POLARITY = -1, GAIN_POLARITY = -1 and
OFFSET_POLARITY = +1. The regressor mixers' sign with chop low equals that of
the IF mixers fed the same signals, which the mixer runs showed (the chop
inverts it by 180.0 degrees).

Ports
-----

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
     - comparator outputs
   * - chop, chop_b, enable, cal_done
     - 1 each
     - out
     - regressor LO polarity, power-down, status
   * - code_phase, code_gain, code_offset
     - 11 each
     - out
     - readback
   * - select_*, select_b_*
     - 15 each, six
     - out
     - even tap (5 bits), odd tap (4 bits) and fine code (6 bits, reversed on
       odd segments), with complements

5. Bias, feedback and start-up
==============================

Every bias current is a mirror copy of the 20 uA iref pin, and every common
mode is set by a replica or a resistor fed from such a copy. The IP holds no
feedback amplifier and no self-biased block, so no stability or start-up row
applies. The candidates are listed below with the reason for each.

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

ngspice's gmin stepping can end on a false operating point of the whole
stage: bb near 0.18 V and every bias node off in the first cut, and iref at
5 mV with bb at 0.07 V at ss after the bias feeds were cascoded. The stage
and calmode runs therefore find their operating point by a transient of
10 us from rest alone (``optran 0 0 0 100n 10u 0``), which is the stage's
power-up with every supply present and reaches bb at 1.574 V at tt and
1.355 V at ss. The stage bench refuses a run whose bb common mode at time
zero is below 1.0 V or within 0.1 V of the supply. The engine's view gives
the reset state from time zero, so no DAC output floats there.

6. Floorplan and wire loads
===========================

The routes between blocks are estimated from the floorplan sketch below, at
about 0.1 fF/um on metal 2 or 3, and sit in one cell, ``wireload``, that the
top cell instances. They stay when a block is drawn and extracted. A block's
own inner wires and the bottom plates of its MIM capacitors sit in its file.

.. code-block:: text

      D1        D2      MX1  D3  MX2        column of three comparators
      |80 um    |80 um    \40|40/            with their antialias cells
    IFMIX_I   IFMIX_Q                        (AA_E, AA_1, AA_2)
        \       /
         BBLOAD ---- 200 um of bb ---- AA_E
      DAC_P (spans D1 to D3)  DAC_G (both mixers)  DAC_O (comparators)
      BIAS at the left edge, the engine's standard cells at the right

The table below gives the estimate of every route in ``wireload``.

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

D3 drives two regressor LO ports, each with half the switching quad, coupling
capacitor and swap switches of an ifmix LO port, and its route equals D2's,
so the three delay cells see the same load.

Inner wires
-----------

Until a block is drawn, its inner wires are capacitors to vss in its own
file, each a route length from a floorplan sketch at 0.1 fF/um on metal 2 or
3. Every MIM capacitor whose bottom plate is not on vss carries that plate's
parasitic, 12.4 aF/um2 and 41 aF/um of edge on metal 3. The table below gives the estimates of each
block that carries them.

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
