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
The last column names the test or run that covers the finding now, and the key
in brackets is the entry of signoff/pending that keeps what is still open.
Figures marked model come from the real-number model, all others from
schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 24 32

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
     - bbdecision sweep, run inside the model bench at every corner: the
       flop's 50 % point lies 74, 115 and 46 ps from the pump's zero-charge
       skew at tt, slow and fast, and trim codes 71, 69 and 68 bring them
       within 0.5 ps. The sweep also found that the flop repeats its last
       decision over 23, 34 and 17 ps [bb_flop_hysteresis]. Model runs with
       a 10 % preset gain error at F = +-256, +-512 and +-26214 reach -48.8 dBc
       or better, and the gain within 0.25 % except at F = 256 (-0.34 %)
       [lms_preset_error]. Servo direction in the unit benches.
   * - DR-2
     - high
     - Near integer fractions (F = 64 to 1024) the loop tracks the residue, so
       the plain sign-sign correlation collapses or turns negative and drives
       DTC_GAIN the wrong way.
     - Filtered-x LMS: the residue is filtered by a fixed second-order copy of
       the loop's error transfer before the correlation. The step shifts from
       coarse to fine gears.
     - tb_lms (ten cases within 0.16 %) and tb_lms_gear. Model runs
       (spur_tb, 160 us, typical) at F = +-64, +-256 and +-1024 with the VCO
       gain at 0.5, 1 and 2 times, started 20 % off: no case runs away, and
       F = +-1024 ends within 0.24 % at every VCO gain and F = +-256 within
       0.14 % at the typical and double gain. At half gain F = -256 from
       20 % low ends 16.1 % low and F = 256 from 20 % high 4.75 % high, and
       at F = +-64 the gain stays 19.5 to 19.8 % off, because the update
       floor leaves few updates there [lms_pull_in].
   * - DR-3
     - high
     - One count in 128 reference cycles is 31 MHz at the VCO, so the band
       search can leave the target beyond the chosen band while every window
       still counts within one, and lock would be declared on a railed vtune.
     - VT_WIN at 0.35 V and vdd - 0.35 V; lock needs phase lock, vtune inside
       the window, amp_ok and the count together.
     - tb_lock_monitor; logic bench scenarios band_walk (bank moved in 5 MHz
       steps to 50 MHz), band_step, bank_high and bank_low; the model's
       invariant 1 requires the PFD error under 50 ps and vtune inside VT_WIN
       whenever a lane's gate is open, and the model bench runs every
       scenario on the band table fitted at its corner.
   * - DR-4
     - high
     - On a loss of reference DN stays on and its current flows through R into
       C2, moving vtune 0.37 V in 4.5 ns.
     - PW_DET freezes the pump and closes the gate asynchronously in LOCKED.
     - PW_DET now times a lone UP or DN pulse, so the reset overlap never
       reaches its window, and freezes 222, 313 and 161 ps after DN rises at
       tt, slow and fast. pump bench, reference loss in lock: vtune moves
       11.8, 15.3 and 9.8 mV (row reference_loss_step). The model bench
       takes the freeze time as PW_DET's threshold at its corner, and its
       gated period check (0.1 %) needs about 220 ps. The sign-off run of
       commit 6fd4741 counts 4, 20 and 0 failures of invariant 1 there, at
       tt, slow and fast [synth:spec:invariants].
   * - DR-5
     - high
     - ref_lost clears before the sequencer reaches HOLD, so lock and the gate
       reopen on a free-running oscillator.
     - ref_lost is sticky and cleared only by the sequencer's handshake.
     - tb_watchdog (sticky flag); logic bench scenarios loss_* in every state
       from AMP_CHECK to LOCKED and in FAULT, with the model's invariant 2
       (vtune within 5 mV, codes kept from the first missing edge to the next
       lock), which holds in every scenario.
   * - DR-6
     - high
     - Rounding the 7-bit code leaves an in-band sawtooth of -34 to -40 dBc.
     - First-order error feedback with four bits below the LSB, spare codes at
       both ends, four fractional bits of DTC_GAIN.
     - tb_dtc_coder; the model bench's noise-free spur runs over the fraction
       set at every corner's measured DTC table (row fractional_spur).
   * - DR-7
     - medium
     - With 2.4 dB of peaking the plan's INL and gain allowances give -40.0 to
       -39.6 dBc at F = 512.
     - Residue fundamental under 0.9 ps; F = +-512 and +-655 in the fraction
       set.
     - dtc bench prints the INL against a fitted line [dtc_inl]; the model
       bench's spur set holds F = +-512 and +-655 at every corner.
   * - DR-8
     - medium
     - Eight bands at 200 MHz/V leave 2 to 7 % overlap at slow.
     - 250 MHz/V at mid window, band step of 70 MHz or less, pump at 160 uA.
     - vco bench at every corner (band_overlap row). At the crossing ss,
       1.14 V and -40 C (make crossings, commit 0dd9fef) the least overlap
       is 30.6 %. With ff transistors and wcs passives the top band stops at
       2.027 GHz [crossing_vco_range].
   * - DR-9
     - medium
     - A one-period watchdog trips in about one pull-in in four.
     - Two empty clk_fb periods are needed, armed after BAND_SEARCH.
     - tb_watchdog: ref_lost 1.0 to 2.0 clk_fb periods after the first
       missing edge at four reference phases, and no trip over 3000 periods
       with the reference 1.5 % slow or fast. Model cold starts at 16
       reference phases (model check) never raise ref_lost. Logic bench:
       freeze 8.3 ns after the first missing edge in ACQUIRE and 16.6 ns in
       CALIBRATE.
   * - DR-10
     - medium
     - The whole transistor loop over 1.5 us takes 27 to 41 minutes a corner.
     - 1.1 us run from a 100 ps phase error; CPU time recorded.
     - The whole transistor loop costs about 9 s of CPU per simulated ns, so
       sign-off uses the two-run substitute; the loop bench's CPU is printed
       at every corner [loop_cpu_time]. The 1.1 us run of record at tt
       (make loop at commit d72771c, schematic) locked with every MMD count
       exact, 10.7 ps and -7.3 ppm over its last cycles, in 9142 s of CPU.
   * - DR-11
     - medium
     - A reset overlap of 150 ps is impossible with sg13g2_dfrbp_1.
     - Overlap restated as about 300 ps at tt and 450 ps at slow.
     - The PFD now uses its own set-reset cell. pump bench: overlap 339, 472
       and 254 ps at tt, slow and fast, static offset +2.5, -1.1 and +10.8 ps.

2. Cases from the second reading
--------------------------------

A second reading of the plan found the cases below. Each is worked against what
is built, and the result is given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 24 32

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
     - bbdecision sweep at every corner (inside the model bench): the
       decision point lies inside BB_TRIM's span, at codes 68 to 71.
   * - R2-2
     - high
     - With an untrimmed gain at slow the phase error swings about 110 ps, so
       ACQUIRE never sees phase lock; at F = 64 calibration can finish between
       residue wraps.
     - ACQUIRE leaves on vtune inside VT_WIN; the LMS runs in CALIBRATE, and
       the gate opens only once the gain has stayed still over two windows
       and lock is checked again.
     - Logic bench scenarios gain_high and gain_low (DTC_GAIN written 10 %
       off at F = 512 and -512): the gate opens with the gain within 1.01 %,
       17.41 and 17.44 us after the CONTROL write (model, typical). Near an
       integer (|F| under 256) the LMS leaves the preset almost still
       [near_integer_preset_lock].
   * - R2-3
     - high
     - ACQUIRE steps the band on a vtune that is still slewing after the first
       pump pulses, or after a long outage in HOLD.
     - vtune is preset on every entry to ACQUIRE except the return from
       HOLD, and the band steps only after
       vtune has stayed outside VT_WIN for 512 reference cycles (4.1 us).
     - Logic bench scenarios band_step and loss_*. The return from HOLD keeps
       the held vtune, because a preset there moved the frozen filter by
       5.4 mV and broke the holdover of DR-5; the sequencer's note on the
       holdover preset gives the run.
   * - R2-4
     - high
     - An unlatched wide-pulse flag is low again by the next clk_ref edge, so
       the sequencer misses it and the gate reopens.
     - PW_DET latches the flag asynchronously; only the sequencer clears it.
     - pwdet bench, one 2 ns UP pulse (row wide_flag_held, with the fault
       pump_latch_no_hold); in LOCKED the flag freezes the pump and closes
       the gate without a clock (synth_logic), logic bench.
   * - R2-5
     - high
     - A reference dropout in ACQUIRE or CALIBRATE leaves the pump frozen
       for good, because those states have no exit to HOLD.
     - ACQUIRE and CALIBRATE go to HOLD on ref_lost, and a CONTROL write
       that leaves FAULT clears ref_lost through the same handshake.
     - Logic bench scenarios loss_acquire, loss_calibrate, loss_fault and
       fault_exit.
   * - R2-6
     - medium
     - The frequency and overlap rows counted a wider vtune range than
       VT_WIN accepts.
     - The vco bench counts only inside VT_WIN's thresholds less 20 mV of
       comparator offset.
     - vco bench: the window is VT_WIN's measured release points at that
       corner (pump bench's DC sweep) less 20 mV on each side.

3. Cases from the crossings
---------------------------

The case below was found by a bench of the lanes wired as in synth_core at a
crossing of the specification's ranges.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 24 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X-1
     - high
     - ss, 1.14 V, -40 C: bias 12.9 uA, gate swing 0.38 V, no clean lane.
     - Gate tail from a load replica held at 0.55 vdd.
     - corelanes bench, row core_lanes, make crossings-lanes.

4. Cases from the cold starts
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 24 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C-1
     - high
     - Reset gain, fast, F = 3277: FAULT; the MMD has no align.
     - Brisk pull-in: coarser steps, 1/4 floor, even blocks only quiet, fast servo.
     - Model bench cold starts at F = 3277 and 6554, row lock_time.
   * - C-2
     - low
     - Reset gain, fast, F = 2100: lock after 20.80 us; gear 0 circled the gain.
     - Brisk pull-in judges gear 0 on blocks of 16 updates.
     - Model bench at F = 2048, 2100 and -2048, rows lock_time_2048, lock_time_2100, lock_time_m2048.

5. Cases from the mismatch runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 24 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M-1
     - high
     - tt, VCO off, sample 53 of 60: amp_ok high on the divider alone.
     - Mirror 4/0.5 um and a 30 mV string: 6.0 sigma or more of margin.
     - vcooff bench rows at every corner; make detector-offset.
