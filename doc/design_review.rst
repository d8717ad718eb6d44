Design review findings
======================

The plan of the channel was reviewed before any circuit was drawn, by reading and arithmetic
only. This table keeps what was found, how the design answers it, and which bench, test or run
covers it now. Cases C1 to C3 came from a second reading of the plan and were each checked by
the shortest simulation that shows them. Figures quoted below are schematic, from the
``signoff run`` that ``.ci/run`` made on a clean clone of commit afae08d, except the DAC
switch resistance, which comes from a scratch ngspice run of the DAC alone at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Plain switched Miller capacitors leave the reset loop (OTA at unity feedback into the
       switch, 50 ohm and 20 pF) near 20 to 37 deg, whatever their size.
     - blocking
     - Each 5 pF reset capacitor has a 1 kOhm nulling resistor in series, its free plate is
       parked at its own output while out, and the feedback switch is 16 um (about 160 ohm at
       ss_cold).
     - ``loop`` (``pm_reset``, ``pm_cm_reset``) at every corner. The settle-edge transient with
       a 5 mV offset is not built yet and is on the pending list.
   * - R2
     - One common mode cannot serve the PMOS tail and the output swing at ss_cold.
     - blocking
     - Reset at ``vcm_rst`` (now 0.2 VDD), amplify at ``vcm_amp`` (0.46 VDD), CMFB reference
       switched by ``fb``, CMFB sense and reference halved, level shift in the shaper.
     - ``loop`` prints ``tail_margin_mv`` and the output level, ``shloop`` the gate levels,
       ``ready`` and ``hit`` run at ss_cold.
   * - R3
     - The operating point before the first reset was undefined, and the OTA's reset loop has
       a second stable state with inputs and outputs at vdd.
     - major
     - The sequencer holds the null pattern while ``rst_n`` is low and runs a full reset with
       ``clr`` held. Every transient bench ramps its supply from zero and fires its first hit
       after ``ready``. The AC and noise benches hold the reset point with 1 GH inductors and
       find it by source stepping.
     - ``hit`` at every corner and over 10 mismatch samples, ``startup``, ``in_cm_reset_mv`` in
       ``loop``. The 10 GH inductor comparison is not run yet (pending).
   * - R4
     - A fine string of 64 times the coarse segment, and switch trees that carry current,
       break the DNL limit.
     - major
     - Fine strings of 560 times the segment, one one-hot switch at each current-carrying end
       (29 ohm at ss_cold against 122 ohm allowed), trees on the tap side only.
     - ``dnl`` over 30 samples at tt. The recorded ss_cold ``dnl`` run is not made yet
       (pending).
   * - R5
     - ENC hides the TimeDIFF-referred charge resolution at the top of each range.
     - major
     - ``enc`` prints the conventional ENC. The TimeDIFF-referred charge noise is computed by
       ``aquaslope.measure.timediff_noise`` from edge slopes, which the bench does not yet
       measure.
     - ``enc``, and the baseline-shift test on a single-exponential edge in
       ``tests/test_measure.py``. The bench figure is pending.
   * - R6
     - A missed THR2 crossing still passed the TimeDIFF rows.
     - major
     - ``tdlow`` and ``tdhigh`` count hits, and ``td_drop_min_ns`` is printed only when every
       charge counted.
     - The rows themselves, and the missing-``q2`` test in ``tests/test_measure.py``.
   * - R7
     - Finite-gain loss and the lowest-charge margin were misstated.
     - minor
     - Formula corrected in the plan. The OTA reaches 55 to 63 dB, short of the 66 dB target,
       so the second threshold code was lowered from 160 to 96.
     - ``loop`` prints ``a0_db``. ``hit`` checks the lowest charge at every corner and over
       mismatch. The gain target is on the pending list.
   * - R8
     - The ready stretch was out of reach with 21 reset cycles.
     - minor
     - Settle and release cut to 5 cycles each.
     - ``ready`` (``ready_stretch``).
   * - R9
     - Gating TimeDIFF with the armed state alone cut long pulses.
     - minor
     - TimeDIFF is ``q1 & ~q2`` while ``ready`` is high, ended by the timeout.
     - ``logic`` checks the pulse width against ``q2 - q1`` for a 30 ns case and the 80 ns
       timeout.
   * - C1
     - A refresh or the arm cycle can cut a TimeDIFF pulse short, and nothing marks it.
     - major
     - The sequencer has a ``valid`` output, low for a hit latched before ``ready`` or cut by a
       refresh. A hit in the channel benches counts only with ``valid`` high and a
       ``timediff`` pulse within 0.5 ns of ``q2 - q1``.
     - ``logic`` sweeps ``q1`` across the arm cycle and across the refresh start.
       ``tests/test_measure.py`` has a cut pulse that must not count.
   * - C2
     - With C2 shorted the shaper's level shift vanished and its PMOS pair starved in reset.
     - major
     - The shift sits between each summing node and its OTA gate, an NMOS source follower
       per side with a 6 kOhm load and its drain on a PMOS diode.
     - ``shloop`` prints the gate level in both states (313 mV shaping, 341 mV in reset at tt)
       and ``shaper_pm_reset``.
   * - C3
     - Amplifying phase margin and ENC were taken at the reset common mode, which hides a
       starved CMFB.
     - major
     - In ``loop`` and ``enc`` each 1 GH inductor has a DC source of VCM_AMP - VCM_RST in
       series, so the CMFB works at ``vcm_amp``. Sense and reference are halved for the PMOS
       CMFB pair.
     - ``loop`` (``pm_cm_amp``, ``out_cm_amp_mv``), ``enc``.
