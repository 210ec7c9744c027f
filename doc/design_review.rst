.. ----------------------------------------------------------------------------
.. design_review.rst
.. Faults found in the plan and what covers them
.. ----------------------------------------------------------------------------

========================
kolweave design review
========================

1. Findings
===========

The plan was read against the specification before any design work, by
working concrete failing cases through it. Each finding below gives the case,
its severity, the fix taken and the test or run that covers it. A cover marked
"not built yet" stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The pilot's sum product at 416.1 MHz is only 23 dB down at bb, and
       sampled at 5 MHz it aliases exactly onto the 6.1 MHz residual, so the
       loop would null the sum of both and stop near 23 dB.
     - Blocks the 50 dB row
     - One antialias cell (AC coupling and two RC sections near 15 MHz) in
       front of each comparator, all three identical.
     - ``stage.alias_db`` (416 MHz at the CMP_E input against 4 MHz at bb, at
       most -60 dB). The planted fault ``antialias_removed`` (CMP_E fed
       through its coupling alone) must pull ``cal.irr_after_db`` below
       50 dB at every corner. ``make hold`` holds the model's codes on the
       transistors in calibration for 128 clocks at tt (row ``hold_drift``
       in ``scripts/records.toml``, at most 2 LSB).
   * - D2
     - At the calibrated codes the model's residual is rounding only, so a
       3 dB agreement there asks for 0.02 to 0.07 degree a path.
     - Likely to fail model_agree
     - Compare over five code sets away from the null, and print the
       difference at the calibrated codes beside them.
     - Row ``model_agree`` (``stage.model_delta_db``, at most 3 dB), with
       ``model_delta_calibrated_db`` printed beside it.
   * - D3
     - A DAC centred at VDD/2 starves an NMOS steering pair over its tail at
       ss, so the tail drops into triode and one code moves the phase about
       0.5 degree.
     - Likely to fail gain_trim at ss
     - DAC window from 0.1 to 0.5 V with NMOS switch trees, PMOS steering
       pairs degenerated for a near-linear transfer, string ends set by the
       bias block.
     - Rows ``tail_headroom``, ``tail_current`` and ``phase_step`` at every
       corner, from the ``gain`` and ``phase`` benches.
   * - D4
     - With a fixed LO common mode the quad's body effect pulls the input-pair
       drain down to about 0.15 V of Vds at ss.
     - Margin risk at ss
     - MIM coupling of the LO into the quad gates, common mode from a replica
       quad with body effect.
     - Rows ``pair_headroom`` and ``quad_headroom`` at every corner, least
       Vds - Vdsat over an LO cycle at phase codes 0, 1024 and 2047. The
       ``phase`` bench also prints the gain change across those codes.
   * - D5
     - A regressor comparator offset larger than the regressor amplitude
       blinds the sign, and the regmix load mismatch adds to it.
     - Margin risk under mismatch
     - Regressor amplitude at least three times the offsets. The antialias
       coupling removes the regmix DC offset.
     - The stage bench reads each regressor comparator's offset from the
       characterisation burst and the regressor amplitude at the pilot, and
       prints their ratio for each corner and seed (row
       ``regressor_offset_ratio``, at least 3, at the far end of the
       offset's bracket). ``make offsets`` runs the model's calibration at
       ss_hot with regressor comparator offsets of 0.5 to 3 regressor
       amplitudes (row ``blind_ratio`` in ``scripts/records.toml``).
   * - D6
     - Unequal fast and slow path amplitudes shrink the short side of the
       phase span toward 25 degrees at ff.
     - Margin risk on phase_span
     - Path amplitudes within 0.9 to 1.1, 1.05 ns between paths at tt.
     - ``phase`` bench prints both sides about code 1024, and the row
       ``path_amplitude_ratio`` holds the ratio at every corner.
   * - D7
     - Characterising each cell at seven codes in separate runs costs about
       480 core-minutes, over the CI limit on two cores.
     - Likely to fail the CI time limit
     - Characterise in short windows of one top-level run.
     - README records the time of each bench and of CI.
   * - D8
     - 0.3 degree a path and 0.03 dB leave no margin at 45 dB once rounding
       and the final dither are added.
     - Margin risk on irr_typ
     - Allocation of 0.15 degree a path and 0.02 dB. The accumulator is
       rounded to 11 bits.
     - ``stage`` at tt prints IRR with DAC_P moved by one LSB each way.
   * - D9
     - A block simulated alone at a seed draws other mismatch than the same
       block in the whole stage.
     - Blocks irr_mismatch with characterised codes
     - Characterise in the top-level netlist, the same text as the IRR run.
     - Row ``same_draw``: the bb offset at the operating point of both runs
       must be equal.
   * - D10
     - One-hot DAC selects need 588 engine outputs, while one d_cosim
       instance takes ports of at most 32 bits and under about 190 outputs.
     - Blocks every run with the engine
     - Tap indices and fine code with complements, 30 lines a DAC.
     - ``tests/cosim_bits.test``: every output bit seen on its node at both
       levels.
   * - D11
     - Transmission-gate DAC trees bring the stage near 1600 MOSFETs and
       each whole-stage run about 60 % longer.
     - Likely to fail the CI time limit
     - At most 300 MOSFETs a DAC and 1200 in the stage.
     - README records the device count and the time of one run.

2. Cases from a second review
=============================

A second reading of the plan and the specification gave two more cases. Both
held for the plan, so both are kept below with what now covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With NMOS switch trees every DAC tap sits below 0.55 V, which leaves
       an NMOS trim pair in CMP_E off. A 5 mV comparator offset then stays,
       and the error sign stops changing near 26 dB IRR. The model trims
       regardless, and no bench looks at the trim against code.
     - Blocks the 50 dB row
     - The trim pair is PMOS like the input pair, so it works across the
       whole DAC window. The block runs gave about 21 mV of range at tt and
       ff and 47 mV at ss for 0.2 V of control, against an offset of about
       3.5 mV rms, with 21 to 45 uV a code. CMP_E's trip point against the
       DAC_O code must be characterised at each corner and seed, with a range
       beyond the offset and a step below the 50 dB residual, and passed to
       the model.
     - The stage and cal benches read CMP_E's trip code and trim step from
       a burst of decisions at each corner and seed and pass them to the
       model. ``make trip`` checks the burst's trip code at tt against a
       search as at 5 MHz in the same run (row ``trip_delta`` in
       ``scripts/records.toml``, at most 1 code).
   * - R2
     - calmode runs fewer clocks than one chop window, so the inverted chop
       state of MX1 and MX2 never runs on transistors, and a swap wired the
       wrong way would pass every row.
     - Blocks calibration
     - The calmode engine starts its chop window counter at 13, so the chop
       toggles at the fourth clock and the run updates in both chop states.
       The regressor mixer runs showed the chop inverting the output by
       180.0 degrees with equal amplitude at tt, ss and ff. The signed gain of
       MX1 and MX2 in both chop states must go to the model.
     - ``calmode`` prints the codes of every clock. The procedure that the
       cal and stage benches share reads MX1 and MX2 in both chop states at
       every corner and seed and gives them to the model.

3. Review of the first landing
==============================

The first cut of the whole stage was read against the specification and the
plan, with short block runs at ss and ff and a profile of one whole-stage
run at tt. The table below keeps the cases found, R3 to R14, with what now
covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3
     - CI took 53 minutes on eight cores, about 350 core-minutes, so it
       could not pass on two cores within 120 minutes. XSPICE lowered trtol
       to 1, the deck's reltol of 1e-4 won over signoff's, and every stage
       run repeated the netlist set-up and the DAC settling.
     - Blocks CI on two cores
     - ``set xtrtol=7`` and reltol 1e-3. One ngspice process a sample, driven
       through its command pipe, stops at each window, takes the next codes
       and resumes, so the characterisation, the check at the solved codes
       and the IRR window share one draw and one operating point.
     - ``stage.stage_us`` (row ``stage_time``, at most 1.2 us), the paired
       timing and the reference runs in the README, and CI's CPU time, which
       ``.ci/run`` prints.
   * - R4
     - Regular-Vth PMOS diodes left their NMOS feeds at 0.34 V at ss, and
       every bias current ran about 13 % low.
     - Margin risk at ss
     - Feeds at their diode's Vds, judged against nominal.
     - Bias-current rows of the phase and gain benches at every corner.
   * - R5
     - At ss, phase code 0 and gain code 2047 the switching quad fell 34 mV
       into triode over the LO cycle.
     - Margin risk at ss
     - Common-mode capacitance on bb and the bleed or load set for margin.
     - Quad-margin row of the phase bench at codes 0, 1024 and 2047.
   * - R6
     - D3 drove two regressor LO ports and D2 one, so D3 lagged D2 by 12 to
       19 degrees and its phase curve was not D2's.
     - Margin risk on calibration
     - Each regressor LO port is half an ifmix LO port (quad, coupling
       capacitor, swap switches and replica), and D3's route equals D2's.
     - Row ``lo_skew`` (D2 against D3 at the LO ports, at most 2 degrees) at
       every corner, read by the calibration-mode bench with the regressor
       mixers running, on each side of a chop toggle. The stage's held IRR
       window, where it was first read, has the regressors powered down.
   * - R7
     - The engine's outputs read low at the operating point, so every DAC
       switch was off and chop and chop_b both low, a state the logic never
       gives. Two runs of one sample started from different states. The
       whole-stage operating point was also false: with device bypass, gmin
       stepping ended with bb near 0.18 V and every bias node off, and the
       transient spent its first 250 ns recovering.
     - Blocks same_draw away from tt, and voids every early window
     - The engine's ngspice view inverts, and its wrapper sends inverted,
       every bit that is high in reset, so the nets hold the reset state
       from time zero. The stage bench refuses a run whose bb common mode
       at time zero is not that of a working stage.
     - ``tests/reset.test`` (reset state at time zero), row ``same_draw`` at
       every corner and sample.
   * - R8
     - Only bbload carried a wire load and no MIM bottom plate was modelled.
     - Margin risk on phase and gain
     - Routes between blocks in the cell ``wireload``, inner wires and
       bottom plates in each block's file.
     - The wire-load table of the datasheet, section 6.
   * - R9
     - Unequal finger widths in vdelay's mirrors put its tails 10 to 17 %
       above nominal.
     - Margin risk on phase_span
     - Equal finger widths.
     - The bias-current rows.
   * - R10
     - gain_trim had 0.018 dB of margin at tt and 0.026 dB at ss_hot.
     - Margin risk on gain_trim
     - Aux scale and DAC window set for 0.3 dB of margin.
     - Row ``gain_trim`` at every corner, read against 1.8 dB in the README.
   * - R11
     - The DAC row read the fine-string nodes, so two swapped fine switches
       passed.
     - Blocks the DAC row
     - The output is read at every code and corner.
     - Rows ``dac_dnl`` and ``tree_errors``, and a planted tree miswire.
   * - R12
     - The code solve was never checked where it landed. A 128-code gain
       lever arm put ss_hot sample 2 835 codes out at 28 dB, and one DAC_P
       LSB moved the stage's image about twice as far as the phase bench's
       step predicted.
     - Blocks irr_mismatch
     - Lever arms of +64 phase codes and -512 gain codes, which bracket the
       usual solution, a window at the codes of the model's first
       calibration, and the model's law moved there with its slopes updated
       along the move (Broyden) for a second calibration. The stage prints its sensitivities
       in degrees and dB a code. The factor of two is the LO waveform: the
       phase bench reads the fundamental at the LO port, while the quad
       switches near the zero crossings, which move about three times as far
       a code because the mix of fast and slow paths changes the harmonics.
       The mixer's own phase moves 1.8 to 2.0 times the fundamental, and
       the phase bench prints it as mixer_step_deg, which the stage's
       sensitivity matches within 10 % at every corner.
     - ``tests/solve.test``, ``tests/bench_figures.test`` and the
       sensitivities in the README.
   * - R13
     - The phase, gain and calmode figures and the solve had no known-answer,
       both-orders or sign test, and a measure window past the end of a run
       read a cut value.
     - Margin risk on every row
     - Tests, and every windowed measure checks the window that ngspice
       echoes.
     - ``tests/solve.test``, ``tests/calmode.test``, ``tests/measure.test``
       and the bench tests.
   * - R14
     - alias_db, step_deg, the path amplitude ratio, the pair, quad and tail
       margins and the bias currents were printed but never judged.
     - Margin risk
     - Own rows in ``signoff/kolweave.toml`` at every corner.
     - The rows.

4. Review of the revised plan
=============================

The revised plan was read once more against the first cut's figures. Four
cases held and were fixed in the plan before this work, and one was wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A stage run that characterises, checks the solve and measures IRR
       needed more whole-stage time than the savings left, and comparator
       offsets at 5 MHz cost 0.2 us a decision.
     - Likely to fail the CI time limit
     - The budget counts whole-stage microseconds, at most 1.2 a stage run
       and 25 in CI. The update at the model's first codes reuses the
       characterised slopes. Comparator decisions are to run in a burst on a
       fast clock.
     - ``stage.stage_us`` and the count in the README, where CI's count now
       stands at 31.7 us against the 25 (cal at every corner, the
       model_agree code sets and calmode at every corner were added).
   * - P2
     - model_agree at DAC_G moved by 32 codes reads the transistors' own
       residual, so it can differ by -5 to +12 dB with no model error.
     - Likely to fail model_agree
     - DAC_G moved by 300 codes.
     - Row ``model_agree``.
   * - P3
     - step_deg was taken for one cell's step.
     - None
     - The case was wrong, because the phase bench already counts both
       cells.
     - None needed.
   * - P4
     - An IRR difference in dB is no accuracy test, because the same
       numerical floor is 0.1 dB at 43 dB and 3 dB at 70 dB.
     - Wrong accuracy gate
     - The image phasor must lie within 3e-4 of the desired amplitude of a
       reference run.
     - ``make reference``, recorded in the README. Unmet after three
       attempts (the 0.2 ns step shifts the phasor by about 1.1e-3; a
       0.1 ns step meets it at tt and ss_hot but not at ss_hot sample 2, at
       1.65 times the run time), so ``stage_accuracy`` stands in
       ``signoff/pending``.
   * - P5
     - LO route estimates inside vdelay would go when it is drawn, leaving
       the extracted core without its routes.
     - Margin risk on lo_skew
     - The routes sit in ``wireload``, which stays until the top level is
       drawn.
     - ``circuits/wireload.spice``.

5. Review of the model, the calibration and the crossed corners
===============================================================

The model, the calibration procedure and the crossed corners were read
against the transistor runs, and the table below keeps the cases found, R15
to R25, with what covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - At fs and 85 C the on device of the gain steering pair has its gate at
       0.12 V and its drain on the lvt NMOS diode at 0.63 V. With \|Vtp\| at
       0.25 to 0.27 V it sits in triode and steers 58 % of its tail.
       phase_span reads 18.45 deg and gain_trim 0.86 dB there, and 19.52 deg
       and 1.06 dB at ff, 1.62 V and 85 C. The delay cell's steering pair is
       built the same way.
     - Blocks phase_span and gain_trim at the crossed corners
     - The diode voltage is to stay at least 50 mV below the gate plus \|Vtp\|
       at both code ends over the whole supply and temperature range. The
       DAC window will follow \|Vtp\| through a replica in the bias block.
     - Not built yet. It stands in ``signoff/pending`` as
       ``crossed_corners``, and will be covered by ``make crossed`` with fs
       at 1.62 V and 85 C added and by a steering-margin row.
   * - R16
     - The StrongARM equalised its integration nodes (the input-pair drains)
       in reset only. They held about 1 V through the cross-coupled PMOS and
       leaked away, and the tail floated too. In ``make trip`` CMP_E's trip
       code was 1141 at 200 ns from load to decision, against 1089 at 30 ns
       and 990 at 12 ns.
     - Blocks trim_characterisation
     - Matched minimum NMOS switches pull both integration nodes and the
       tail to vss in each reset phase. The spread that remained is mostly
       numerical, because the stage's 0.2 ns maximum step does not resolve
       the latch's regeneration.
     - ``make reset_time`` holds each DAC_O code 205 ns and changes only the
       reset phase. At 0.2 ns it reads 1049, 968 and 1057 for 12, 30 and
       200 ns of reset (1041, about 960 and 1028 before the fix), and at
       0.05 ns it reads 971 and 968 for 30 and 200 ns. ``make trip`` (row
       ``trip_delta``, at most 1 code) and the comparator bench (row
       ``comparator_offset``, 3.33 mV sigma over 30 mismatch samples at tt
       against 3.5 mV in the CI run of c23885a, with the low-Vt latch)
       cover the comparator. ``make trip`` missed, 13 codes (``trip_delta``
       in ``signoff/pending`` after three attempts). ``make kickback`` reads
       the kickback that the antialias output holds between the burst's
       decisions; with it cancelled the search still read 10 codes apart,
       so most of the miss is most likely DAC_O settling from a code loaded
       8 ns before the decision, which the burst's reading against DAC_O's
       level at the trim gates allows for.
   * - R17
     - The model's comparator offsets (3.5 mV with hand-picked signs),
       CMP_E's trim step (21 uV a code), D3's skew (0), the antialias pole
       (15 MHz) and the stage bench's regressor gains (2 at plus or minus
       90 deg, where the cal bench read 1.49 at 118 deg) were hand-set. The
       path gain was read at 40 MHz, about 4 dB low, and the regressor-mixer
       offsets 100 to 280 ns after power-up, inside the 1 us decay of the
       antialias coupling.
     - Blocks the 50 dB row
     - Each parameter is characterised in the same run at the corner and
       seed, and the bench prints a table with its source. A half-cycle fit
       of the pilot on the I input alone gives the path gain and the
       antialias response at the pilot frequency. The regressor gains are
       read with the regressor mixers running, in both chop states. One
       burst of decisions on an 8 ns clock, against the inputs read at each
       comparator's pins, gives the comparator offsets and CMP_E's trim
       step. The coupling blocks the regressor mixers' static offset, so
       only their chop-dependent output DC enters the model.
     - The parameter tables of the cal and stage benches.
       ``trim_characterisation`` and ``chop_gain_characterisation`` leave
       ``signoff/pending``.
   * - R18
     - The stage took its codes from a second model calibration after a
       secant (Broyden) update on transistor data, while the cal bench ran
       another model. At ss the cal bench found codes 1052 and 798 where the
       stage held 1050 and 811.
     - Margin risk on the calibrated codes
     - Both benches call one procedure in ``scripts/codes.tcl``. It
       characterises, runs a first model calibration, opens one window at
       its codes, fits a law with curvature through that window and
       calibrates the model from mid codes over 6000 clocks.
     - The codes printed by both benches at each nominal corner.
   * - R19
     - At the calibrated codes the model read 64.36 dB and the transistors
       56.88 dB at tt, and 62.29 dB against 49.35 dB at ss. model_agree,
       at 0.84 dB over five code sets near 25 to 31 dB, could not see the
       gap.
     - Blocks the 50 dB row
     - A row set by the project, irr_cal_codes, asks for at least 50 dB at
       each corner's nominal run, read at a 0.1 ns maximum step. The model's
       IRR at the same codes and the difference are printed beside it.
     - ``irr_cal_codes``.
   * - R20
     - At ss_hot the regressor amplitude was 10.2 mV for a 10 mV pilot,
       against 3.5 mV rms of comparator offset, which is 2.6 sigma. On the
       model the loop is lost from one regressor amplitude of offset.
     - Blocks calibration under mismatch
     - The pilot is raised to 30 mV peak at each input: at 20 mV the row
       missed at two of three samples at tt (2.99 on a closed bracket at
       sample 3, and sample 1's bracket open), because
       a ratio of 3 on every sample asks for an amplitude near nine sigma
       of the comparator's offset, not five. The engine's settle output
       holds the regressor paths' antialias coupling while the regressor
       mixers power up, so the burst reads their comparators about zero
       input. The ratio of the regressor amplitude to the comparator and
       regressor-mixer offsets is judged at each corner and sample. It
       still misses at the draw of sample 1, whose CMP_X2 offset lies
       beyond the burst's sweep (a larger burst put it at -14.3 mV, 4.3
       sigma), and at ff sample 2, so the row stands in
       ``signoff/pending``.
     - ``regressor_offset_ratio`` (at least 3) and ``make offsets`` at the
       new amplitude, with sigma from the comparator bench's 30 samples.
   * - R21
     - ``make typ`` and ``make cal`` stopped on a fresh clone, because the
       targets that run the stage did not build the drawn delay core.
     - Blocks make typ on a fresh clone
     - Each target that runs the stage depends on the core.
     - ``tests/views.test`` checks that ``make -n typ`` in a clean tree
       draws the core before the stage runs.
   * - R22
     - The stage has no input-noise estimate from .noise.
     - Missing datasheet figure
     - A .noise deck without KLU is planned. A static LO holds the quad in
       one switched state, and the figure is scaled by the switching gain
       and noise folding and labelled an estimate. The poly resistors must
       be shown to contribute noise.
     - Not built yet. It stands in ``signoff/pending`` as ``noise_estimate``.
   * - R23
     - The DAC tree fault reruns the 2048-code sweep at four corners, which
       costs about 9 to 10 minutes of CI.
     - Likely to fail the CI time limit
     - A short tree bench over codes 0 to 127, with its own row, is planned.
     - Not built yet. It stands in ``signoff/pending`` as ``dac_tree_bench``.
   * - R24
     - lo_skew's worst pick was tested in one order only, two tests asserted
       only an inequality, and one test case was read by no test. ``make
       hold`` kept the offset code at 1022 to 1024 while ``make trip`` put
       CMP_E's trip at 1141.
     - Margin risk on lo_skew and the trim
     - Tests in both orders and with known answers are planned, with the
       dead case removed and the contradiction explained by the run that
       settles it. Note that the trip figures of ``make trip`` at the 0.2 ns
       step were numerical (R16).
     - Not built yet. It stands in ``signoff/pending`` as ``test_gaps``.
   * - R25
     - The stage bench was one script of 707 lines that wrote its own
       netlist as a string.
     - Margin risk on the benches
     - The bench jobs are separate scripts (stage, cal and trip) over the
       libraries run, codes, measure, stimulus, session, model and offset.
       The hand-written whole-stage deck included by calmode and the window
       runs, and a short README, are not built yet.
     - Partly built. The rest stands in ``signoff/pending`` as
       ``stage_top``.

6. Review of the plan revised after R15 to R25
==============================================

The plan revised after R15 to R25 was read again against the same runs, and
the table below keeps the five cases found, P6 to P10.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P6
     - After the numerical floor, 50 dB leaves about 0.25 deg of phase
       error, which is 1.3 phase LSB at ss, and 7.7 gain codes. The first
       model calibration landed 3 phase codes and 17 gain codes from the
       null at ss.
     - Blocks the 50 dB row
     - The procedure's characterisation reads the law at the first model
       calibration's codes and fits one curvature in each code through that
       window. The held codes still come out of the model's loop from mid
       codes, and the IRR window runs at a 0.1 ns step.
     - ``irr_cal_codes``, and the model's code error in LSB printed by the
       stage bench.
   * - P7
     - CI simulated 31.7 us of the whole stage against 25, and the burst and
       the characterisation would add more.
     - Likely to fail the CI time limit
     - calmode runs at tt only, because power_cal is a typical row. lo_skew
       is read in the characterisation windows at each corner, the
       antialias fault's calibration uses the same short characterisation,
       and one burst reads all three comparators.
     - The counts the benches print and CI's CPU line. ``ci_time`` stands
       in ``signoff/pending`` while CI misses 30 minutes or 200
       core-minutes.
   * - P8
     - Five sigma needs 4.7 dB more regressor amplitude at ss_hot. Trims on
       the other two comparators would need two more DACs (1563 MOSFETs
       against 1200), and more regressor-mixer gain costs headroom.
     - Margin risk under mismatch
     - The pilot is 30 mV peak at each input, and the offset sigma comes
       from at least 30 comparator samples.
     - ``regressor_offset_ratio`` and ``comparator_offset``.
   * - P9
     - A .noise run at the operating point sees no mixer gain, because the
       LO ports are AC-coupled to their common mode and .noise does not
       translate 209 MHz to 4 MHz.
     - Wrong figure
     - The deck planned under R22.
     - Not built yet. It stands in ``signoff/pending`` as ``noise_estimate``, with R22.
   * - P10
     - The trip search loaded each DAC_O code one edge before the decision,
       so DAC_O's settling was not ruled out.
     - Wrong figure
     - ``make reset_time`` holds each code 205 ns and changes only the reset
       phase. What it showed is given under R16.
     - ``make reset_time``.
