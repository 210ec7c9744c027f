.. ----------------------------------------------------------------------------
.. failures.rst
.. Design failures met and their fixes
.. ----------------------------------------------------------------------------

==========================
kolweave design failures
==========================

1. Blocks
=========

Each entry gives what failed in simulation, its cause and the fix taken.

ifmix
-----

- The bb common mode fell to 0.95 V at ss. Mirror fingers of unequal width
  and L = 0.5 um made the NMOS tail run 10 % high and the PMOS bleed 8 % low,
  so the quad carried 50 % extra current. Equal finger widths, L = 1 um on the
  tail, its reference and the PMOS mirror, and a bleed ratio of 25 fixed it.
- A plain PMOS source over a replica tail left the replica's middle nodes
  undefined, because two current sources were in series. The replica current
  now returns through the main tail node, the replica input devices sit in
  triode, and a resistor sets the margin above the input pair's Vdsat.
- The LO common mode rose to 1.55 V at ss after a rescale, because 0.84 um
  low-Vth replica input devices could not carry their current. They were
  widened to 1.6 um.
- The gain trim reached only +0.6 and -0.4 dB, because the steering PMOS sat
  in triode over NMOS mirror diodes near 0.7 V. Low-Vth NMOS mirrors, PMOS
  bodies at vdd, a wider pair and less degeneration brought it to
  +1.57 and -1.68 dB at tt.
- The steering tail ran 10 % low at ss with L = 0.5 um. L = 1 um fixed it.
- At 1/4 scale the auxiliary mixer never reached full steering within the
  0.2 V half range, so the trim stayed under 1.5 dB. It is drawn at 0.3 scale.

vdelay
------

- A regular-Vth PMOS steering pair pushed the steering tail into triode.
  The pair is low-Vth.
- With a control gate at 0.1 V the steering drains sat on regular NMOS diodes
  near 0.85 V, so steering was incomplete at ss_hot. Low-Vth diodes and output
  tails fixed it.
- An NMOS input pair at the LO common mode of vdd/2 left no tail headroom at
  ss. The input is AC coupled.
- One 77 degree RC pole left the slow path four times weaker than the fast
  one. The delay is split into an active and a passive pole.
- The slow to fast amplitude ratio drifted from 0.87 at ss to 1.05 at ff
  because the two tails saw different Vds. The input gates are biased from
  the delay stage's common mode and the slow tail is 2.7 % wider.
- The steering tail delivered 15 % low at ss through channel-length
  modulation. A low-Vth diode and tail at L = 2 um fixed it.

antialias
---------

- Equal 15 MHz sections after 5 pF of coupling lost 4.6 dB at 4 MHz.
  10 pF of coupling and a lower-impedance first section fixed it.

strongarm
---------

- The first cut had about 9 mV rms of offset, set by its 4/0.5 um input pair.
  16/1 um inputs brought it to about 3.5 mV rms at tt.
- The trim gain was 3.5 times higher at ss than at tt, because the inputs
  sat near threshold at ss cold with the body at vdd. Bodies tied to the tail
  node and an 8 um tail switch cut the ratio to 2.2.
- Low-Vth inputs flattened the trim gain but raised the offset to about
  23 mV rms, so they were not kept.

dac11
-----

- With 64 equal fine devices the tree reaches 64 of 65 fine-string nodes, so
  odd and even segments repeat one level and skip another at every segment
  edge (DNL of -1 and +1). The end devices are sized so that every segment
  gives its lower tap plus (f + 0.5)/64 of the segment.
- ngspice's default gmin of 1 pS on every junction bowed each segment of a
  megohm fine string by up to 0.65 LSB. The DAC bench sets gmin to 1e-15.
- ngspice's echo prints six significant digits, which is too coarse for the
  level file. The bench writes each level digit by digit.
- The first cut had a fine string near 2 MOhm, so its output settled with a
  time constant of a few hundred ns into the steering pairs' gates, too slow
  for a 5 MHz calibration clock. Short low-Vth fine units, 28 um coarse
  switches, a tapered fine tree and a 25 uA string gave about 25 ns at tt.
- The DAC bench read its levels at the fine-string nodes, so two crossed
  fine-tree switches left dnl_min_lsb unchanged. The nominal run at each
  corner now reads every code at out beside the string level it selects,
  and tree_errors counts the codes that differ or fall out of order.
- Reading all 2048 codes at out cost about 150 Newton iterations a code,
  because the simulator's HSPICE mode solves every operating point from
  scratch and its direct attempt fails before gmin stepping takes over. The
  bench skips the direct attempt and steps gmin in decades of 100, which
  takes about 37 iterations a code at tt and about 140 at ss.
- Select lines computed by behavioural sources from one swept code, and
  device bypass, each gave false operating points at ss (fine-string nodes
  near 0 V in most segments). The selects are sources that the sweep alters,
  and bypass is off.

2. Stage and benches
====================

- An explicit operating point before the transient started the Icarus
  engine twice in one ngspice process, and the second start found no ports
  (mismatched input counts 40/0). The stage takes its operating-point
  quantities from the first point of the transient.
- ngspice lowercases the file name in a d_cosim model card, so an engine in
  a folder whose path holds a capital letter was not found, and the
  instance came up with no ports and no warning beyond a count mismatch.
  Every run opens the engine by a lowercase relative name from its own run
  folder.
- The first stage bench ran past signoff's default time-out of 30 minutes
  at typical, because its four IRR runs followed the characterisation. The
  IRR runs of one bench now go side by side, and the bench allows 100
  minutes.
- The side-by-side IRR runs still ran one after another, because each
  ngspice wrote its long listing into a pipe that was read only after the
  run before it had ended. Each run now writes its own log file.
- Any XSPICE event-driven instance, even an isolated inverter between two
  bridges, roughly doubled the number of time points of a whole-stage run
  (921 against 1881 accepted points in 150 ns, measured here), so a run with
  the engine costs about twice one without it. The cause was not found.
  KLU and device bypass bring the cost back down by about half.
- At the operating point the engine's outputs are all low until its first
  event, so every DAC switch is off and the DAC outputs float. The operating
  point then need not be unique, and at ss_hot sample 2 the characterisation
  and IRR runs started from different bb offsets (1224 uV apart). The
  typical-corner draw check is not affected, but a defined DAC output at
  power-up is still to be added.
- At ss_hot sample 2 the zero-image solve moved the gain code 835 codes from
  mid on a 128-code lever arm and reached only 28.1 dB, because the gain
  against code is not linear that far out. A second characterisation pass
  near the solved codes is still to be added.
- A characterisation window of 50 ns after a code step measured the old
  code, because the first DAC settled with a time constant of a few hundred
  nanoseconds. The DAC was made faster and the windows are 200 ns with
  125 ns of settling.
- In the first calmode run the engine never enabled the calibration path,
  so the codes held at 1024 and the power was read with the regressor mixers
  and comparators off. The benches released reset_n before the first clock
  edge, and a reset that is low from time zero gives no edge to the
  co-simulation, so the sequencer stayed unknown and read as low. An extra
  clock pulse at 10 ns, while reset_n is low, now applies the reset.
