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
     - 27
     - Gilbert mixer, 1.0 mA tail, 80 % PMOS bleed, auxiliary mixer at 0.3
       scale with a degenerated PMOS steering pair, AC-coupled LO with a
       replica common mode
   * - bbload
     - 1
     - 0
     - 1.6 kohm res_high_po a side and 1.57 pF across
   * - vdelay
     - 3
     - 21
     - AC-coupled input, fast path and slow path (active and passive pole
       with MOS capacitors) summed in a 3 kohm load, steered tail
   * - regmix
     - 2
     - 22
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
     - 20
     - mirrors from the 20 uA iref pin, replica gate common mode, comparator
       common mode, 25 uA DAC strings

The stage holds 1018 MOSFETs, of which the three DACs take 759.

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
