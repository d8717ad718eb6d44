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
which worked cycle-level cases in Icarus. Figures in the table are schematic, from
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
