.. ==============================================================================
..  design_review.rst    findings against the plan and their cover
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was read by reviewers who had only the requirements and the plan, and
each finding below comes with a concrete failing case. Severity is high where an
invariant or a binding row fails and medium where a budget or a margin fails.
The last column names the test or run that covers the finding today. Where that
test does not exist yet, the column says so, and the test stands in
signoff/pending under the key given in brackets.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - BB_FLOP decides 40 to 190 ps away from the pump's lock point (setup
       112 ps at tt, 188 ps at slow), so in lock it returns one value every
       cycle and the LMS stalls inside a gain error of 22 % or more.
     - BB_TRIM (7 bits, 0 to 250 ps) and an offset servo that holds the ones
       density at one half.
     - Servo direction in the logic unit benches (tests/logic). BB_TRIM spans
       84 to 212 ps over the corners, short of 250 ps [bb_trim_range]. The
       sweep of the flop's 50 % point and the model case are not built
       [bb_decision_bench, model].
   * - DR-2
     - high
     - Near integer fractions (F = 64 to 1024) the loop tracks the residue, so
       the plain sign-sign correlation collapses or turns negative and drives
       DTC_GAIN the wrong way.
     - Filtered-x LMS: the residue is filtered by a fixed second-order copy of
       the loop's error transfer before the correlation.
     - LMS case in the logic unit benches, which settles 0.38 % low at
       F = 655 against 0.25 % [lms_accuracy]. Model runs at F = +-64, +-256
       and +-1024 are not built [model].
   * - DR-3
     - high
     - One count in 128 reference cycles is 31 MHz at the VCO, so the band
       search can leave the target beyond the chosen band while every window
       still counts within one, and lock would be declared on a railed vtune.
     - VT_WIN at 0.35 V and vdd - 0.35 V; lock needs phase lock, vtune inside
       the window, amp_ok and the count together.
     - VT_WIN thresholds are printed by the pump bench. The sequencer and its
       model cases are not built [sequencer, model].
   * - DR-4
     - high
     - On a loss of reference DN stays on and its current flows through R into
       C2, moving vtune 0.37 V in 4.5 ns.
     - PW_DET freezes the pump and closes the gate asynchronously in LOCKED.
     - pump bench: a reference loss in lock with wide wired to freeze moves
       vtune 50.5 mV at tt and 64.8 mV at slow, over the 50 mV asked, so it stays open
       [pump_reference_loss].
   * - DR-5
     - high
     - ref_lost clears before the sequencer reaches HOLD, so lock and the gate
       reopen on a free-running oscillator.
     - ref_lost is sticky and cleared only by the sequencer's handshake.
     - Watchdog unit bench (sticky flag). Model and logic-bench scenarios are
       not built [sequencer, model].
   * - DR-6
     - high
     - Rounding the 7-bit code leaves an in-band sawtooth of -34 to -40 dBc.
     - First-order error feedback with four bits below the LSB, spare codes at
       both ends, four fractional bits of DTC_GAIN.
     - DTC-code unit bench (long-run mean exact). Noise-free model runs are
       not built [model].
   * - DR-7
     - medium
     - With 2.4 dB of peaking the plan's INL and gain allowances give -40.0 to
       -39.6 dBc at F = 512.
     - Residue fundamental under 0.9 ps; F = +-512 and +-655 in the fraction
       set.
     - dtc bench prints the INL against a fitted line: 0.99 ps at tt and
       1.27 ps at slow, over 0.9 ps [dtc_inl]. The model's spur runs are not
       built [model].
   * - DR-8
     - medium
     - Eight bands at 200 MHz/V leave 2 to 7 % overlap at slow.
     - 250 MHz/V at mid window, band step of 70 MHz or less, pump at 160 uA.
     - vco bench at every corner (band_overlap row).
   * - DR-9
     - medium
     - A one-period watchdog trips in about one pull-in in four.
     - Two empty clk_fb periods are needed, armed after BAND_SEARCH.
     - Watchdog unit bench (one empty period does not trip, two do). The
       flag rises 3 to 4 periods after the first missing edge, later than the
       2.5 periods asked [watchdog_latency]. Model cold starts are not built
       [model].
   * - DR-10
     - medium
     - The whole transistor loop over 1.5 us takes 27 to 41 minutes a corner.
     - 1.1 us run from a 100 ps phase error; CPU time recorded.
     - The whole transistor loop costs about 9 s of CPU per simulated ns, about
       3 hours for 1.1 us (make loop), so sign-off uses the specification's
       two-run substitute at every corner, which takes 27 to 30 minutes of CPU
       a corner [loop_cpu_time, loop_full_run].
   * - DR-11
     - medium
     - A reset overlap of 150 ps is impossible with sg13g2_dfrbp_1.
     - Overlap restated as about 300 ps at tt and 450 ps at slow.
     - pump bench prints the overlap (449 ps at tt, 634 ps at slow) and the
       static offset (-2 ps at tt); the overlap misses the restated values
       [pfd_overlap].

2. Cases from the second reading
--------------------------------

A second reading of the plan found the cases below. Each is worked against what
is built, and the result is given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - high
     - BB_TRIM on the flop's data can only make the reference later, so the
       flop reads 0 every cycle and the servo rails.
     - BB_TRIM delays clk_fb on its way to the flop's clock and a matched line
       at code 0 delays clk_ref on its way to the data.
     - Built so in the analog top. The per-corner decision-point bench is not
       built [bb_decision_bench].
   * - R2-2
     - high
     - With an untrimmed gain at slow the phase error swings about 110 ps, so
       ACQUIRE never sees phase lock; at F = 64 calibration can finish between
       residue wraps.
     - The LMS runs before phase lock is required, on a busy fraction, and the
       gate opens only after the gain has settled and lock is checked again.
     - Rule carried into the sequencer's description; not built
       [sequencer].
   * - R2-3
     - high
     - ACQUIRE steps the band on a vtune that is still slewing after the first
       pump pulses, or after a long outage in HOLD.
     - vtune is preset and the PFD aligned on every entry to ACQUIRE, and the
       band steps only when vtune has stayed outside VT_WIN for longer than
       the loop's settling time.
     - Rule carried into the sequencer's description; not built [sequencer].
   * - R2-4
     - high
     - An unlatched wide-pulse flag is low again by the next clk_ref edge, so
       the sequencer misses it and the gate reopens.
     - PW_DET latches the flag asynchronously; only the sequencer clears it.
     - pump bench, one 2 ns UP pulse, held to a project row
       (wide_flag_held); the gate-closing path in LOCKED waits for the
       sequencer [sequencer].
   * - R2-5
     - high
     - A reference dropout in ACQUIRE or CALIBRATE leaves the pump frozen
       for good, because those states have no exit to HOLD.
     - ACQUIRE and CALIBRATE go to HOLD on ref_lost, and a CONTROL write
       that leaves FAULT clears ref_lost through the same handshake.
     - Rule carried into the sequencer's description; not built [sequencer].
   * - R2-6
     - medium
     - The frequency and overlap rows counted a wider vtune range than
       VT_WIN accepts.
     - The vco bench counts only inside VT_WIN's thresholds less 20 mV of
       comparator offset.
     - vco bench: the window is VT_WIN's measured release points at that
       corner (pump bench's DC sweep) less 20 mV on each side.
