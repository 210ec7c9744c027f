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
     - 21
     - AC-coupled input, fast path and slow path (active and passive pole
       with MOS capacitors) summed in a 3 kohm load, steered tail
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

The stage holds 1039 MOSFETs, of which the three DACs take 759.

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

5. Wire loads
=============

Until a block is drawn, its inner wires are capacitors to vss in its own
file, each a route length from a floorplan sketch at 0.1 fF/um on metal 2 or
3. Every MIM capacitor whose bottom plate is not on vss carries that plate's
parasitic, 12.4 aF/um2 and 41 aF/um of edge on metal 3. The routes between
blocks are not counted here. The table below gives the estimates of each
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
