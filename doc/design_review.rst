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
       most -60 dB). The planted fault that removes the filter and the model
       run it must fail are not built yet.
   * - D2
     - At the calibrated codes the model's residual is rounding only, so a
       3 dB agreement there asks for 0.02 to 0.07 degree a path.
     - Likely to fail model_agree
     - Compare over five code sets away from the null, and print the
       difference at the calibrated codes beside them.
     - Not built yet (the model).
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
     - Regressor amplitude against comparator offset is not built yet.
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
     - The characterisation bench is not built yet
       (``trim_characterisation`` in ``signoff/pending``).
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
     - ``calmode`` prints the codes of every clock. The signed gains in the
       model are not built yet (``chop_gain_characterisation``).
