Design review findings
======================

The channel plan and each change of its architecture were read by reviewers who had no part in
them and got only the specification and the plan or change. They worked concrete cases by
arithmetic, small Python models and device-level ngspice runs, and reported only faults they
could show. The table keeps each case, how the design answers it, and the bench, test or run
that covers it now.

Cases R1 to R9 are from the first plan, C1 to C3 from a second reading of it, and R10 to R19
from the review of the first cut and the revised plan. Cases D1 to D7 are from the review of
the second revision (folded OTA, switched reset compensation, bias, threshold rule) as first
written down, before any of it was simulated, and E1 to E9 from the review of that revision as
it now stands in the channel architecture note. F1 to F6 are from the review of the
configuration register and its serial interface (Configuration register and serial interface),
which worked cycle-level cases in Icarus. R20 to R24 are from the review of the released channel on
a real tube's signals and supply, and T1 to T9 from the review of the change written for them
(Channel architecture, Tube signals and in-situ calibration), by arithmetic on the change alone. Figures in the table are schematic, from
`signoff sim` runs of the named bench on the commit that adds them, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Plain switched Miller capacitors leave the reset loop near 20 to 37 deg, whatever
       their size.
     - blocking
     - A nulling resistor in series with each switched capacitor. Now 12 pF and 455 ohm a
       side, with the 400 um PMOS switch on x adding its own resistance.
     - ``loop`` (``pm_reset``, ``pm_cm_reset``) at every corner and crossing, and the
       ``settle`` bench (5 mV offset, recorded in Crossing-corner runs): no ringing, but a first
       peak 36 to 67% over the final value, against 20%, so the item is pending.
   * - R2
     - One common mode cannot serve the PMOS tail and the output swing at ss_cold.
     - blocking
     - Reset near ``vcm_rst`` (0.2 VDD), amplify at ``vcm_amp``, CMFB reference switched by
       ``fb``, level shift in the shaper.
     - ``loop`` prints the headroom of every first-stage device, ``shloop`` the gate levels.
   * - R3
     - The operating point before the first reset was undefined, and the reset loop has a
       second stable state with inputs and outputs at vdd.
     - major
     - The sequencer holds the null pattern while ``rst_n`` is low and runs a full reset with
       ``clr`` held. The AC and noise benches hold the inputs through 1 GH from ``vcm_rst``
       plus half the output difference, with soft clamps that take away the second state.
     - ``hit`` at every corner and over 10 mismatch samples, ``startup``, and the absence of a
       transient fallback in ``loop``, ``enc`` and ``shloop``.
   * - R4
     - A fine string of 64 times the coarse segment and current-carrying switch trees break
       the DNL limit.
     - major
     - Fine strings of 560 times the segment, one switch at each current-carrying end.
     - ``dnl`` over 30 samples at tt, and ``dnl`` at the crossings (``make crossings``).
   * - R5
     - ENC hides the TimeDIFF-referred charge resolution at the top of each range.
     - major
     - ``enc`` prints the conventional ENC, and ``aquaslope.measure.timediff_noise`` computes
       the TimeDIFF-referred figure from edge slopes.
     - ``tests/test_measure.py``. The bench figure is on the pending list.
   * - R6
     - A missed THR2 crossing still passed the TimeDIFF rows.
     - major
     - ``tdlow`` and ``tdhigh`` count hits and print ``td_drop_min_ns`` only when every charge
       counted.
     - The rows themselves and the missing-``q2`` test.
   * - R7
     - The finite-gain loss and the lowest-charge margin were misstated.
     - minor
     - Loss formula corrected. The OTA now reaches 86 to 87 dB.
     - ``loop`` prints ``a0_db`` and ``charge_kept_low_pct``.
   * - R8
     - The ready stretch was out of reach with the planned counts.
     - minor
     - Still out of reach: the reset is 30 cycles so that it stores the offset (see E2).
     - ``ready`` (``ready_stretch``), printed and pending.
   * - R9
     - Gating TimeDIFF with the armed state alone cut long pulses.
     - minor
     - TimeDIFF is ``q1 & ~q2`` while ``ready`` is high, ended by the timeout.
     - ``logic``.
   * - C1
     - A refresh or the arm cycle can cut a TimeDIFF pulse, and nothing marks it.
     - major
     - The sequencer's ``valid`` output.
     - ``logic``, and the cut-pulse test in ``tests/test_measure.py``.
   * - C2
     - With C2 shorted the shaper's level shift vanished and its PMOS pair starved in reset.
     - major
     - The shift sits between each summing node and its OTA gate: 10 uA enters at the
       summing node and leaves at the gate through 28 kOhm, bypassed by 1 pF, so it never flows
       in R1 or R2 and holds while shr shorts C2. A source-follower shift was tried and
       dropped (failure notes).
     - ``shloop`` prints the gate level in both states (``gate_cm_shaping_mv``,
       ``gate_cm_reset_mv``) and ``shaper_pm_reset``.
   * - C3
     - Amplifying phase margin and ENC were taken at the reset common mode.
     - major
     - The AC benches hold the outputs at the amplifying common mode.
     - ``loop`` (``pm_cm_amp``, ``out_cm_amp_mv``), ``enc``.
   * - R10
     - The CSA is not charge-sensitive: 57 dB at tt, 49.5 dB at ff 85 C 1.08 V.
     - blocking
     - Folded-cascode first stage, PMOS second stage, long sinks and loads.
     - ``loop`` (``a0_db`` 86.8 to 87.4 over the corners, at least 83.7 dB at the crossings),
       ``step`` (96.7 to 97.3% kept 50 ns after a charge in the low range, OTA extracted).
   * - R11
     - The release step under mismatch trips the comparators.
     - blocking
     - See E2 to E4 and the release-step section of the architecture note.
     - ``hit`` (``release_step_mv``) at every corner and over 10 mismatch samples, and a
       recorded 30-sample run.
   * - R12
     - The bias reference is neither accurate nor quick.
     - major
     - Weak-inversion beta multiplier with an rsil resistor and NMOS cascodes.
     - ``startup`` (1.000 at every corner), ``bias`` at every corner and crossing.
   * - R13
     - The AC benches took their figures from a fallback operating point.
     - major
     - Bench hold and soft clamps (R3).
     - ``loop``, ``shloop``, ``enc`` at every corner, with no fallback note.
   * - R14
     - A reset margin of 48 deg at tt left no room for the layout.
     - minor
     - 52.5 to 64.5 deg over the corners with the OTA extracted (51.9 to 59.4 deg in ``otaloop``).
     - ``loop`` and ``otaloop`` on the extracted core.
   * - R15
     - A PMOS cascode on the input pair has no headroom at ss_cold.
     - blocking
     - Folded first stage.
     - ``loop`` headroom figures at every corner and crossing.
   * - R16
     - Switched-out reset capacitors capped the gain that a pulse sees.
     - major
     - Both plates cut, parked through 1 MOhm.
     - ``loop`` and ``step``.
   * - R17
     - Five release cycles leave half of the release step for after the clamps open.
     - major
     - Release is 11 cycles and settle 10.
     - ``hit`` (``release_step_mv``) and ``ready``.
   * - R18
     - Coupling onto the input nets in the drawn core adds its own release step.
     - major
     - Symmetric routing about the input nets.
     - ``hit`` on the extracted core.
   * - R19
     - THR1 had too little noise margin for a quiet channel.
     - major
     - ``enc`` prints ``thr1_margin_sigma``, and the codes follow from it.
     - ``enc`` at every corner.
   * - D1
     - The folded stage gives 47 to 50 dB, not 58, and the whole OTA 73.6 dB at ff 85 C
       1.08 V.
     - blocking
     - Pair at 0.4 mA, sinks of 2 um, NMOS cascodes of 1 um.
     - ``loop`` (``a0_db``, ``a0_swing_db``).
   * - D2
     - 76 dB keeps 95.3% of the charge, not 98%.
     - minor
     - The kept fraction is measured, not derived.
     - ``loop``, ``step``.
   * - D3
     - The low-range crossover misses 12 MHz at every corner with 0.3 pF.
     - major
     - 60 fF, since the devices on x add about 0.25 pF.
     - ``loop`` (``fc_low_mhz`` 14.6 to 15.8).
   * - D4
     - 5 pF and 1 kOhm leave no room for the switch resistance in the reset margin.
     - major
     - 12 pF and 455 ohm, swept over the corners with the switch in place.
     - ``loop`` (``pm_reset``).
   * - D5
     - The release step exceeds its budget through switch charge injection and Cf mismatch.
     - major
     - T switch with a narrow inner half, longer settle and release.
     - ``hit`` (``release_step_mv``).
   * - D6
     - VDD-ratiometric codes 112 and 168 break the threshold rule at both supply ends.
     - major
     - The codes follow from the measured noise at each corner.
     - ``enc`` (``thr1_margin_sigma``), ``hit`` at every corner.
   * - D7
     - The PMOS cascode and the second stage have no headroom at ff 85 C.
     - major
     - Cascode at 0.3 um, folding sources at 0.2 V, second stage at gm/ID near 12.
     - ``loop`` headroom figures (25 mV for the PMOS cascode at ff_hot with wcs passives, the
       least).
   * - E1
     - The PMOS-only switch on x is 2.8 kOhm at ss_cold for x at 0.55 V, and exponentially
       worse as x falls, so the reset may not settle.
     - blocking
     - Not changed. At ss_cold the reset margin is 64.5 deg with the OTA extracted, and the
       40 fC residual was 1.4 mV on the schematic, so the switch conducts enough. A switch in
       its own n-well tied to x is the fix if the crossings show it.
     - ``hit`` and ``loop`` at ss_cold and the crossings.
   * - E2
     - The CMFB current step between reset and amplifying, with the mismatch of the sinks and
       of the split folding sources, gives about 15 mV at the CSA at 3 sigma.
     - blocking
     - Larger CMFB sinks, release of 11 cycles so that the step settles before the clamps open.
       A quarter-size common-mode diode was tried and cut the common-mode margin to 30 deg.
     - ``hit`` over mismatch and a recorded 30-sample run.
   * - E3
     - Charge injection of the feedback switch's inner half is a release mechanism of 6 to 9
       mV at 3 sigma.
     - major
     - Inner half 10 um, outer 20 um.
     - ``hit`` over mismatch.
   * - E4
     - Opening the 400 um PMOS kicks x by about 200 fC, 13 to 31 mV at the CSA at 3 sigma.
     - major
     - The kick comes at release start, 55 ns before the clamps open (release of 11 cycles).
     - ``hit`` over mismatch.
   * - E5
     - The mismatch of the split diode halves is a differential conductance on x that can
       reach the nominal one.
     - major
     - Not changed. Over 20 mismatch samples of ``loop`` at tt the gain stayed between 82.4
       and 104.8 dB and the charge kept above 96.9%.
     - A scratch 20-seed run of ``loop``, recorded in the failure notes.
   * - E6
     - VDD-ratiometric thresholds leave no valid codes unless the noise at the comparator is
       at most about 0.3 fC.
     - major
     - Codes from the measured noise at each corner. The shaper adds about 4% of the noise
       power, so a quieter shaper was tried and dropped (failure notes).
     - ``enc`` (``thr1_margin_sigma``) at every corner.
   * - E7
     - rsil spread alone moves the reference current by 16% at res_bcs.
     - minor
     - The reference is within 15% of 10 uA at every corner and crossing in the ``bias``
       runs.
     - ``bias`` and ``startup``.
   * - E8
     - The 1 MOhm parking does not re-park between close hits, so the capacitors switch in
       0.25 V away from the OTA's levels.
     - minor
     - The kick comes at the start of the reset and is settled by it.
     - ``tdlow`` and ``tdhigh`` (hits 250 ns apart).
   * - E9
     - Ten samples do not show 3 sigma.
     - minor
     - A 30-sample ``hit`` run is recorded outside CI.
     - The recorded run.
   * - F1
     - A ``load`` raised during reset and dropped 10 ns after ``rst_n`` rises is never seen,
       and one held only 20 ns is taken after the next word's first bit.
     - major
     - The note now asks for ``load`` to stay high until 30 ns after ``rst_n`` rises. The
       benches hold it to the end of the run.
     - The logic bench's load-across-reset case, and every high-range channel bench.
   * - F2
     - A word with code2 at or below code1 lets q2 trip first, and ``valid`` then flags a hit
       without a TimeDIFF pulse.
     - major
     - The register refuses such a word, with no restart.
     - The logic bench's refused-word case (a copy without the refusal failed it 25 times).
   * - F3
     - A ``load`` held high from power-up with nothing shifted hands random settings to the
       channel.
     - minor
     - The note says ``load`` must be tied low when unused. No pull-down is drawn, because the
       logic is not laid out with the channel yet.
     - None.
   * - F4
     - After a load, an earlier hit's ``valid`` stands beside the new ``rng`` and codes.
     - minor
     - The note says a hit belongs to the settings in force before the load.
     - None.
   * - F5
     - The flow constrained ``sclk`` at 50 MHz while the benches shift at 250 MHz.
     - minor
     - ``sclk`` is constrained at 250 MHz and the note gives that as its highest rate.
     - ``flow``.
   * - F6
     - Icarus 13's ``$isunknown`` reports a concatenation of known values as unknown.
     - minor
     - The reset test uses a reduction XOR instead.
     - ``logic`` (``unknowns``).
   * - R20
     - A detector of 15 or 25 pF against the 20 pF dummy turns the common-mode charge on the
       inputs at ``open`` into a release step (first 4 fC hit 5.14 and 12.82 ns against
       6.86 ns, ``release_step_mv`` 7.9 and 7.3 mV at tt).
     - blocking
     - Open. Two cancellations at the inputs were tried and missed the 3 mV budget (Design
       failures, Release step with a detector unlike its dummy). The cause, the output's
       common-mode step, needs one output common mode in both states and a redrawn core.
     - ``hit`` with ``--at cdet=15p,25p`` (recorded runs), and the pending list.
   * - R21
     - A dead time with a reset value above about four cycles breaks the ``ready`` row.
     - blocking
     - The dead time resets to 0, and a refresh, a restart or the power-on reset never runs it.
     - ``ready`` at every corner with the reset values, and the logic bench's dead-time cases.
   * - R22
     - No window or dead time removes the tail's effect on a later small hit.
     - major
     - The tail targets are zero false valid hits at the top of each range under a stated tube
       setting, and the recovery of a later hit is a reported curve.
     - The ``tail`` benches and the recovery runs (Tube signals).
   * - R23
     - A strobe that falls while armed leaves its charge on the input, and the MIM's spread
       is a scale for the whole die.
     - major
     - The sequencer owns ``strobe``: raised only when armed with no hit in flight, lowered only
       on entering feedback. Calibration errors are stated in units of C_inj times ``vcal``.
     - The logic bench's strobe cases and ``tpcompare``.
   * - R24
     - 10 mV of supply ripple moved TimeDIFF by about 6%, and the path was unknown.
     - major
     - The path is found by rippling each block's supply in turn (Supply rejection).
     - ``supplypath`` and the ``make supply`` runs.
   * - T1
     - The ion tail after an over-range hit still ramps the comparator input through both
       thresholds within the 4-cycle window after each re-arm.
     - blocking
     - A dead time in the tube setting, sized from the ``tail`` runs at every corner. A hit
       above the range is stated as a limit.
     - The ``tail`` benches at every corner.
   * - T2
     - A test charge delivered through a bare switch arrives in well under 1 ns, faster than a
       detector pulse, so a curve taken with test pulses reads tube hits low.
     - blocking
     - The injection plate is driven through 30 kOhm, a 3 ns time constant with 100 fF.
     - ``tpcompare`` at tt: the test pulse against a detector hit of 10 fC.
   * - T3
     - A test pulse below THR1 makes no hit, so ``strobe`` stays high until the refresh, later
       requests are dropped and a change of ``vcal`` reaches the armed input.
     - major
     - Open. The proposed fix is a reset when no q1 follows ``strobe`` within the window plus
       two cycles. Until then ``vcal`` must not change while ``strobe`` is high.
     - None yet (pending list).
   * - T4
     - With 15 or 25 pF the release transient can trip q1 on the channel's own re-arm.
     - major
     - Part of R20.
     - As R20.
   * - T5
     - The table of window bounds in the configuration note mixed the clean and the late
       synchroniser cases.
     - minor
     - The rule (valid while TimeDIFF is at most (N + 1) x 5 ns less the phase of q1) is kept,
       and the logic bench checks both sides of it at ten phases.
     - ``logic``.
   * - T6
     - ``ready`` after a hit depends on the window, because the reset starts when the
       measurement ends.
     - minor
     - The reset starts on synchronised q2, so the window sets ``ready`` only for a hit that
       times out. ``ready`` stays 178 ns plus the dead time.
     - ``ready``.
   * - T7
     - A request during the reset or the dead time is dropped without a record.
     - minor
     - A request counts only when the channel is armed, as the configuration note says. The host
       waits for ``ready``.
     - The logic bench's dropped-request cases.
   * - T8
     - The dead-time section of the change was cut off.
     - minor
     - The configuration note gives the field, its unit and which resets run it.
     - ``logic``.
   * - T9
     - The MIM's absolute spread (0.9 to 1.1) is larger than the 8% calibration target.
     - minor
     - The datasheet gives it as a separate line, and calibration errors are in units of
       C_inj times ``vcal``.
     - The datasheet.
