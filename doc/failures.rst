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
- Every PMOS current ran 12 to 14 % low at ss (steering tail 258 against
  300 uA, bleed 439 against 500 uA). The regular-Vth PMOS reference needed
  1.28 V of Vsg, which left its NMOS feed 0.34 V of Vds against 0.8 V on the
  NMOS diode. The feed and the NMOS reference are now cascoded, with the
  cascode gates at the input common mode so that both sit at the main tail's
  Vds, and the PMOS reference is low-Vth with L = 2 um.
- With both diodes at the tail's Vds the 1 mA tail still ran 6 to 10 % high.
  A single-finger reference copies about 6 % off a multi-finger device in
  these models, and 2.5 um fingers sit in a worse bin. The reference and every
  NMOS copy now use 5 um fingers, two of them in the reference.
- The LO replica source has only 0.25 V of Vsd under lo_cm at ss and ran
  11 % low. It has its own PMOS reference with 20 um by 4 um fingers and now
  runs 6 % low there.
- At ss the switching quad came within 6 mV of triode at phase code 2047
  (28 mV at mid), with bb near 1.06 V. The bleed is raised to 0.56 mA a side,
  86 % of the main and auxiliary current, which puts bb at 1.35 V at ss, and
  bbload carries 1.5 pF of common-mode capacitance a side. The LO replica quad
  follows the lower crossing current.
- The gain trim reached only 1.57 dB up at tt, with the steering pair at an
  84/16 split at code 2047. The auxiliary pairs are widened to 25 um at the
  same current and the degeneration resistors are shortened from 1.2 to
  0.5 um, which gives 1.94 dB at tt.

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
- The mirrors mixed finger widths (a 2 um diode into 7 um fingers, a 4 um
  diode into 11 um fingers), so the mid tail ran at 152 to 165 uA against
  140 uA and the fast tail at 103 to 128 uA against 120 uA. Every mirror is
  now ratioed by finger count at one finger width and length.
- The NMOS tails sat far below their diodes (0.31 V against 0.86 V at ss),
  and the steering tail 0.57 V below its PMOS diode, where it ran 3 % under
  its ratio. Each NMOS reference and the PMOS feed now sit under a replica
  of the pair device that their copy serves, and the PMOS reference under a
  half-size copy of the steering path, so every reference drain follows its
  tail within 0.1 V at tt, ss and ss_hot. At ff the lvt steering diodes
  leave their replicas no room and sit 0.24 V below the output tails, where
  the tails still read 2 % high.
- With equal-ratio tails the relative phase step near mid code reached
  0.101 degree at ss. Steering degeneration of 3 um of 0.69 um res_high_po
  in place of 2 um brought it to 0.095 degree.

vdelay layout
-------------

- Abutting generator cells of unequal size overlapped their guard rings with
  the contact cuts out of step, which gave 570 licon.2 spacing errors. Only
  cells of one kind abut, and unequal neighbours sit 0.6 um apart.
- The MIM cell made by the generator in the same run could not be placed,
  so the first extraction held no capacitor and LVS failed on gate_p and
  gate_n. The script reads it back from its saved file.
- The MIM plates first left through m3 pads next to the bottom plate, which
  broke the 1.2 um capm.2b spacing. Both plates now leave on m4 and drop to
  m2 1.6 um below the bottom plate.
- The first drawn core routed every net along one row to channels above and
  below it, with 1195 fF of wiring. Every drain had to rise above the 45 um
  common-mode resistor, and the output and delay nodes carried 20 to 100 fF.
  Extracted, it met the phase span, but its step reached 0.135 degree at ss,
  its amplitude ratio 0.77 and its pair margin 44 mV at ss_hot. The pairs
  now sit in three groups on either side of the delay poles, the signal end
  of each resistor is its lower pad, and every net takes one metal-3 track at
  the height of its own pads, over the cells. This gave 476 fF of wiring and
  18 fF on each mid node.
- With the compact row the step still read 0.109 degree at ss and 0.102 at
  ss_hot. The two sides of mid and dly ran on adjacent tracks and coupled
  4.6 and 2.7 fF differentially. They now keep 2 um apart, which brought the
  step to 0.1055 degree at ss and 0.0995 at ss_hot. Not fixed: the step at
  ss stays above 0.1 degree.
- Smaller first- and second-pole load capacitors (3.8 and 2.2 um in place of
  3.9 and 2.3 um) brought the extracted step at ss to 0.1003 degree, but the
  schematic's span at ff fell from 27.5 to 25.2 degrees, so the change was
  not kept. The schematic leaves no room at ff and at ss at once, and the
  wiring of the delay nodes must shrink further.

bias
----

- The NMOS feed of the PMOS reference sat at 0.27 V at ss and every output
  ran 7 to 10 % low. The feed and the reference are cascoded from a low-Vth
  diode on a resistor fed from vdd, and the PMOS reference and outputs are
  low-Vth with L = 2 um.
- A 2 um wide, 1 um long NMOS finger falls into a model bin with a negative
  Dsub, which stops the simulation. The reference uses 5 um fingers.

regmix
------

- The feed of the PMOS reference had the ifmix fault, and its tail the
  single-finger copy error. Both are mended as in ifmix. The PMOS reference
  is as wide and long as the ifmix replica reference, since it feeds only the
  replica source.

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
- In reset the integration nodes were only equalised. They held about 1 V
  through the cross-coupled PMOS and leaked away for as long as the reset
  lasted, and the tail drained through the input pair. Matched minimum NMOS
  switches now pull both integration nodes and the tail to vss in every
  reset. At ss and -40 C a decision then takes about 12 ns for 100 uV
  against about 9 ns before, which the 5 MHz clock's 100 ns easily covers.
- An input common mode of 0.30 V instead of 0.45 V halved that decision
  time at ss but raised the offset to 4.39 mV rms over 30 samples at tt,
  against 3.03 mV at 0.45 V (``signoff sim`` of the comparator bench), so
  the common mode stays at 0.45 V. With the latch then made low-Vt for
  speed at ss, the same bench read 3.33 mV (CI run of c23885a).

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
  engine's view now inverts every bit that is high in reset, and its
  wrapper sends those bits inverted, so the nets hold the reset state from
  time zero.
- At ss_hot sample 2 the zero-image solve moved the gain code 835 codes from
  mid on a 128-code lever arm and reached only 28.1 dB, because the gain
  against code is not linear that far out. The lever arms are now +64 phase
  and -512 gain codes, and a window at the solved codes feeds one Newton
  step.
- The whole-stage operating point was false in every first-cut run. With
  device bypass, dynamic gmin stepping failed and true gmin stepping ended
  with bb at 0.18 V, the bias nodes off and vcm_aa at 1.72 V, and the
  transient then spent its first 250 ns recovering (the DAC mids reached
  0.30 V only after 200 ns). Source stepping alone, or bypass off, found bb
  at 1.336 V at tt. After the bias feeds were cascoded, true gmin stepping
  at ss again ended with iref at 5 mV and bb at 0.07 V, which the stage's
  check of the bb common mode caught. The stage and calmode runs now take
  their operating point from a 10 us transient from rest alone (optran),
  which reached bb at 1.355 V at ss in 10 s.
- A second analysis in one ngspice process restarts the Icarus engine, which
  stops with 'This VVP simulation has already run', so code sets cannot be
  run with alter and a new tran. The stage drives one transient through
  ngspice's command pipe instead, stopping it at each window, altering the
  preset sources and resuming it.
- A tone gated on with a SIN source's delay sits at its amplitude times the
  sine of its phase before the delay, a step of up to 5 mV at the first-IF
  pins. Every gated tone now starts, and every cancelled one stops, at a
  zero crossing of its own waveform.
- One DAC_P code moved the stage's image about 2.1 times as far as the phase
  bench's step_deg predicts (0.158 against 0.074 degree a code at tt). The
  phase bench reads the LO fundamental at the port, but the quad switches
  near the LO's zero crossings, which moved 8.2 degrees for 64 codes while
  the fundamental moved 2.5 degrees, because the interpolated waveform's
  harmonics change with code. The mixer's own phase lies between.
- A characterisation window of 50 ns after a code step measured the old
  code, because the first DAC settled with a time constant of a few hundred
  nanoseconds. The DAC was made faster and the windows are 200 ns with
  125 ns of settling.
- The phase and gain decks stepped the DAC codes inside one transient, and
  each window needed 120 ns or more for the DAC to settle. Each code now gets
  its own operating point and transient in a loop of the same process, which
  keeps one mismatch draw, and the phase bench runs 0.5 us in all instead of
  0.76 us.
- The phase and gain benches drove bbload from one mixer, so bb sat higher
  than in the stage. The other mixer is now present with its LO ports
  grounded, which gives bbload its full DC current.
- In the first calmode run the engine never enabled the calibration path,
  so the codes held at 1024 and the power was read with the regressor mixers
  and comparators off. The benches released reset_n before the first clock
  edge, and a reset that is low from time zero gives no edge to the
  co-simulation, so the sequencer stayed unknown and read as low. An extra
  clock pulse at 10 ns, while reset_n is low, now applies the reset.
- With the regressor quad cut to a quarter of the ifmix quad for equal delay
  cell loads, its LO replica, which replicates the quad's current density,
  lifted lo_cm, and the replica's PMOS source lost its Vsd at ss and ran
  13 % low. A source twice as wide (with its reference) and a margin
  resistor of 7 um instead of 11.3 um brought it to 6 % low.
- On the extracted core one code moved the LO 0.1055 degree at ss against
  the 0.1 target after three floorplans, because the wiring on the delay
  nodes lengthens the slow path. Steering degeneration of 4.25 um instead
  of 3 um brought it to 0.0949 with the span at ff at 28.57 degrees.
- lo_skew read 4.04 degrees at ss_hot after the regressor replica change,
  against 1.52 before it. The stage read D2 against D3 in the held IRR
  window, where the regressor mixers are powered down, their replica source
  is off and lo_cm is set by leakage, so D3's load there was not the
  calibration-mode load that the row is about. The calibration-mode bench
  now reads it, with the regressor mixers running, in 41 LO cycles on each
  side of a chop toggle: 0.81 degree at ss_hot and 0.73 at tt
  (``signoff sim ... calmode``, this commit's circuit).
- The engine was clocked twice on every clock edge of a transistor run. The
  view's input bridges read unknown within 50 mV of half supply, and a time
  point inside that band sent 0, x, 1 on clk, two rising edges at one
  instant in the co-simulation. The calibration-mode run's chop toggled at
  the second clock instead of the fourth, and its chop window and gear
  schedule ran at twice their rate; the held stage runs only loaded their
  presets twice. clk and reset_n now pass a bridge with one threshold at
  half supply, as a clock buffer does, while the sign inputs keep the
  unknown band that lets the engine refuse an undecided comparator.
  tests/reset.test clocks the view on 20 ns edges and fails on the old
  view.
- The stage's image phasor sat up to 9.2e-4 of the desired tone from
  reference runs (reltol 1e-5, 0.1 ns), against 3e-4. A tighter reltol at
  the stage's 0.2 ns step moved every phasor by about -1.1e-3 j, so the step
  sets the error, and `option reltol` between stop and resume does not reach
  the resumed transient. A 0.1 ns step met the target at tt and ss_hot but
  not at ss_hot sample 2, at 1.65 times the run time. No fix fits CI's
  budget, and the row stands pending after three attempts.
- At two crossed corners (ff_low_hot and fs_hot, both 85 C with fast NMOS)
  phase_span fell to 18.4 to 19.5 degrees and gain_trim to 0.86 to 1.06 dB,
  both short on the low side. The mixer's steering pair reaches only 56 to
  58 % of its tail at full code there, against 72 to 84 % elsewhere, so the
  pairs do not finish their steer inside the DAC window. The cause of the
  short steer was not found and the blocks are not mended.
- The model's calibration with the engine took about 5 minutes a run at a
  2 ns step and still 2 minutes at 10 to 50 ns, about 50 time points a
  clock at 0.4 ms each. The cost sat in the engine view's 123 output
  bridges, 90 of them DAC selects that the model never reads, whose 200 ps
  edges and event cascades each clock the bridges must follow. A second
  generated view, rtl/sslms_codes.spice, bridges only the code readback,
  chop, enable and cal_done, and the run takes about 20 s, so the stage
  bench can calibrate the model twice in every run.
- The model's calibration first used hand-set regressor gains, so a
  regressor wired or chopped the wrong way on the transistors would still
  have calibrated on the model. The cal bench now reads MX1 and MX2 at
  their comparator inputs in both chop states and gives them to the model.
  At tt they lie 16 to 19 degrees off the model's assumed quadrature
  (1.21 at 109.1 degrees with chop low for MX1), and the chop ratio is
  -0.96 for MX1 and -1.06 for MX2, so the committed polarities hold
  (``signoff sim ... cal --corner tt`` on commit 5a80040, IRR after 62.71 dB).
- CMP_E's trip code against DAC_O was to be found by a burst of decisions
  on a fast characterisation clock inside the cal bench's run. At tt a
  binary search with 12 ns from one decision to the next read 990, and
  with 30 ns 1089, against 1139 with 200 ns as at 5 MHz (``make trip``):
  the comparator's decision depends on how long it was reset before it,
  about 3 mV at the input between 12 and 200 ns. The strongarm equalised
  its integration nodes between decisions but did not reset them, so the
  model kept hand-set comparator offsets until the next entry.
- The trip search was repeated with each DAC_O code held 205 ns and only
  the reset phase before the decision changed (``make reset_time``, tt). At
  the stage's 0.2 ns maximum step it read codes 1041, about 960 and 1028
  for 12, 30 and 200 ns of reset with the comparator as it was, and 1049,
  968 and 1057 with its integration nodes and tail reset, so neither the
  DAC's settling nor the integration nodes explained the spread. At a
  0.05 ns step the same search read 971 and 968 for 30 and 200 ns: the
  0.2 ns step does not resolve the latch's regeneration, and the spread was
  numerical. The clock's source now carries a point every 50 ps over each
  rising edge and the nanosecond after it, which the simulator must land
  on, and the search then read 971 and 973 at the 0.2 ns step. CMP_E's
  input also held the last decision's kickback, 57 uV 17 ns after it and
  19 uV 35 ns after it, which the antialias output section takes about
  100 ns to clear.
- The regressor mixers take about 350 ns to settle after the engine
  enables them, because the gate of their LO replica source (80/4 um,
  about 2.6 pF) is charged by the 20 uA reference. Regressor gains read
  80 ns after the enable differed between chop states by 0.30 against 0.75
  in size, and read 220 ns after it by a factor of 2.3. The
  plan now takes the windows that need only bb first and reads the
  regressors from 308 ns after the enable. The calibration itself skips the first clocks
  after the enable and runs 1.2 ms, so it is not affected.
- make trip's search on the burst's 8 ns clock read CMP_E's trip at code
  987 against 974 as at 5 MHz (``make trip``, tt, 13 codes against the
  target of 1). A decision kicks charge into the antialias output section
  (10 kohm and 1 pF a side), which holds 57 uV of it 17 ns later and about
  half of it after 8 ns, and the sign of that charge follows the decision,
  so a search on a fast clock carries the last decision's memory. The
  reset switches cannot remove a memory that sits outside the comparator.
  The burst keeps the 8 ns clock within the stage run's budget, and its
  CMP_E figures carry this error.
  Third attempt, which shows that the kickback is the smaller part. A
  bench of one comparator on the antialias output's impedance (``make
  kickback``, commit a68d7f2) reads the differential residual that 16
  decisions on 0.5 mV leave 0.6 ns before the next edge: 275, 573, 389
  and 208 uV against the decision at tt, ss, ss_hot and ff, with a common
  kick of 55 to 79 mV. A PMOS of the input device's type, 6/1 um with
  source and drain on the opposite integration node, cancelled the
  residual to 10, 369, 21 and 10 uV (the same bench on that working
  tree), but ``make trip`` at tt then still read 985 against 975, 10 codes
  apart (the working tree that became a68d7f2, with the neutraliser), and the
  comparator bench's offset sigma rose from 3.33 to 7.43 mV over 30
  samples, because the neutraliser's own threshold mismatch moves its
  channel charge. An 18 fF MIM capacitor in its place left no offset but
  cancelled only near its nominal value: 213 uV at ss_hot, where the MIM
  corner is high. Neither was kept. The kickback therefore accounts for
  about 3 of the 13 codes; the rest lies with the fast search loading each
  DAC_O code 8 ns before the decision, which the held searches of ``make
  reset_time`` (codes held 205 ns: 968 to 971 against 974) point to, DAC_O
  settling with a time constant near 17 ns. That was not run as its own
  search. trip_delta stays unmet after three attempts; the burst's
  decisions are read against DAC_O's level at the trim gates, so the model
  does not take this error from the code.
- Regressor gains read at 41 MHz as a ratio to the I path at CMP_E's input
  differ from the same ratio at the pilot by a factor of about 0.64 at tt,
  because the regressor mixer's load and the antialias cell's loading of it
  do not match bbload's response at 41 MHz. The burst now reads each
  regressor's gain at the pilot in one chop state, and the 41 MHz readings
  in the other chop state are scaled by the ratio of the burst's reading to
  the 41 MHz reading in the burst's chop state.
- A burst on an 8 ns clock with 3 ns pulses read CMP_E wrong at ss: at
  -40 C the comparator takes 6 ns to split 5 mV and 16 ns to split 20 uV,
  so the latches held their last decisions and the search ran to code 2136.
  The burst now runs twelve decisions on a 16 ns clock with 12 ns pulses,
  leaves out a decision whose latch did not split in time, and takes each
  decision at the input most in its favour between the clock's rise and the
  split, which covers DAC_O's settling from the code loaded at the same
  edge. With the latch made low-Vt (strongarm, above) the split of 100 uV
  at ss took 4.4 ns, and the burst now runs 15 decisions 8 ns apart with
  5 ns pulses.
- With the pilot window placed between the mid window and the first-codes
  window, the model's second calibration moved the gain code from 773 to
  855 at tt (cal bench), against the first calibration's law. With the
  pilot window first, before the regressors are read, the two calibrations
  agreed. The cause was not isolated; the plan keeps the pilot first.

- In the clean-clone CI run of c23885a eight of the twelve mismatch samples
  stopped in the stage's report: a regressor comparator's bracket was open,
  because its input never crossed its threshold in the burst, and the report
  took the bracket's centre, which an open bracket does not have. At tt
  sample 1 CMP_X1's input sat between -24 and -9 mV over the whole burst
  and CMP_X2's between -18 and -3 mV, so the regressors carried a DC of
  about -16 and -10 mV there against their swing of about 7 mV. Whether
  that DC is the regressor mixers' offset still passing the antialias
  coupling (1 us) 360 ns after the enable was not checked. The report now
  prints the value that the model takes for an open bracket, the largest
  input swept with the sign beyond the bracket, and the ratio is judged
  there. With inputs that all sit on one side of zero that value is not a
  bound of the offset, so at those samples the regressor comparators'
  offsets in the model and row regressor_offset_ratio are not
  characterised. Cause, found on the next tree: the mixers' own DC at the
  same sample was under 1 mV (mx1_chop_dc), so the DC at the comparators
  was the antialias coupling still decaying from the regressor mixers'
  power-up, a 0.4 V common-mode step at the enable that mismatch in the
  coupling turns partly differential, with the mixers' 350 ns start-up
  drift on top. Fix: the engine has a settle output, high from reset until
  the third edge after enable, and each regressor path's antialias cell an
  NMOS hold from both coupled nodes to vcm on it (the error path's hold is
  tied off, as the IF mixers never power down). With it the burst's
  regressor inputs sat about zero at tt and ss_hot and their three samples
  (stage runs with --samples 3 on the working tree that became the next
  commit, 20 mV pilot), and every bracket closed but CMP_X2's at sample 1,
  whose offset lies beyond the burst's sweep (below).
- In the same run the third mismatch sample put
  CMP_X1's offset at -9.0 to -9.3 mV at tt, ss_hot and ff (-6.4 mV at ss),
  read by the characterisation burst, against regressor amplitudes of about
  21 mV at the comparators with the 20 mV pilot, so row
  regressor_offset_ratio (3 min, at the bracket's far end) read 2.0 at
  ss_hot. The comparator bench reads a sigma of 3.3 mV, so such a sample
  lies near 3 sigma. With the inputs centred (above) the row still missed
  at two of the three tt samples, 2.99 at sample 3 on a closed bracket and
  2.98 at sample 1 on CMP_X2's open one, and read 3.10 at ss_hot sample 1,
  open as well (the same runs, 20 mV pilot): a ratio of 3 on every
  sample needs an amplitude near nine sigma of the comparator's offset,
  while the plan's five sigma leaves a ratio of 3 only to offsets within
  1.7 sigma. Fix: the pilot, the plan's lever, is raised from 20 to 30 mV
  peak at each input, which scales the regressor amplitude by 1.5 and
  leaves the offsets as they are. A larger comparator input pair would
  have raised the kickback that trip_delta already misses on, and a larger
  regressor-mixer load the quad's headroom at ss.
  In the clean-clone CI run of a68d7f2 the row still missed: CMP_X2's
  bracket stayed open at sample 1 (tt, ss_hot and ff) and at ff sample 2,
  with no decision high up to the burst's largest input of about 9.3 mV,
  and the report then took that input as the bracket's far end, which does
  not bound the offset. An open bracket now has no far end, so its ratio
  bound reads 0 and the row fails there; the model still takes the largest
  input swept. A burst 1.7 times as large (6 and 4.8 mV at the I and Q
  inputs) closed the bracket at tt sample 1 at -14.3 mV, 4.3 sigma of the
  comparator bench's 3.33 mV, for a ratio of 2.78 at the bracket's far
  end, and doubled the spread of CMP_E's trim step (32 uV on steps of 24
  to 29 uV), so it was not kept. Not fixed: that draw misses the row on a
  closed bracket too. The in-burst offset of sample 1 was not compared
  with the same comparator's offset at 5 MHz.
- The same CI run read irr_cal_codes at 48.70 dB at ff, against 50, at the
  model's codes 1068, 761 (model 65.89 dB, code error 3.77 phase and
  -21.70 gain LSB). With the 20 mV pilot the model's codes there were
  1069, 753 and the transistors read 51.17 dB (CI run of c23885a). The
  larger pilot moved the model's gain code 8 LSB further from the
  transistors' null; the model's gain law, not the pilot, sets the code
  error, which reached 16 to 22 LSB at tt and ff in both runs. Not fixed:
  irr_cal_codes stands in signoff/pending (first attempt).
- The same samples read D2 against D3 at the LO ports at 2.09 deg (tt),
  2.17 deg (ss) and 2.23 deg (ss_hot), against the 2 deg that row lo_skew
  holds at the nominal runs, now that the stage prints lo_skew at every
  sample. Not fixed yet.
- With the settle hold, calmode's 1.25 us run (six clocks) ended before
  the engine's first update: settle falls at the fourth clock, the chop
  toggles at the same edge, and the first usable sign is registered at the
  seventh. The codes read 1024 at every clock (calmode, tt, the working
  tree that became a68d7f2). Fix: the run goes on to the ninth clock
  (1.85 us), and the codes step at the eighth and ninth.
- make datasheet failed in the CI run of 5367106 with "row
  regressor_offset_ratio has no value at tt": the row has samples, so the
  sign-off judges it on the mismatch samples only and writes no nominal
  value. Fix: the datasheet takes the nominal run's figure from the stage
  bench's log and the row's worst sample beside it.
