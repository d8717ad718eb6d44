Crossing-corner runs
====================

CI holds the channel to the specification at tt, ss_cold (ss, 0 C, 1.08 V, wcs passives) and
ff_hot (ff, 85 C, 1.32 V, bcs passives). The specification's ranges also allow the crossings
below, which ``make crossings`` runs outside CI from ``benches/crossings.toml``, once each, with
no mismatch. ss 0 C 1.08 V with wcs passives is the sign-off's own ss_cold, so the fourth corner
of the set is ss 0 C at the high supply.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Temperature
     - Supply
     - Passives
   * - ss_cold_high
     - ss
     - 0 C
     - 1.32 V
     - wcs
   * - ff_hot_low
     - ff
     - 85 C
     - 1.08 V
     - bcs
   * - ss_cold_bcs
     - ss
     - 0 C
     - 1.08 V
     - bcs
   * - ff_hot_wcs
     - ff
     - 85 C
     - 1.32 V
     - wcs

Every figure below comes from one ``make crossings`` run on commit b0c579c (``signoff sim
benches/crossings.toml hit loop shloop startup comparator dnl bias`` and ``signoff sim
benches/crossings.toml headroom --schematic``). In the channel benches (``hit``, ``loop``,
``startup``) the OTA is simulated as extracted from its layout and the other blocks from their
schematics; ``shloop``, ``comparator``, ``dnl`` and ``bias`` hold no OTA and are schematic, and
``headroom`` runs on the OTA's schematic because the extracted devices carry no names. The run
took 17.5 minutes on 8 cores and 48 CPU minutes.

Channel and preamplifier
------------------------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit or target
     - ss_cold_high
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - hits counted, 4 and 40 fC (``hit``)
     - 2 (row)
     - 2
     - 2
     - 2
     - 2
   * - TimeDIFF at 4 / 40 fC, ns (``hit``)
     -
     - 11.30 / 0.94
     - 4.91 / 0.76
     - 4.52 / 0.68
     - 11.80 / 1.02
   * - largest move after a clamp release, mV (``hit``)
     - 3 (target)
     - 0.39
     - 0.35
     - 0.22
     - 0.56
   * - OTA DC gain, dB (``loop``)
     - 76 (target)
     - 89.8
     - 83.7
     - 85.8
     - 87.8
   * - OTA gain at the ends of a 0.3 V swing, dB (``loop``)
     - 76 (target)
     - 87.8
     - **73.7**
     - 76.5
     - 85.2
   * - charge kept at DC, low / high range, % (``loop``)
     - 95 / 97 (target)
     - 98.5 / 99.4
     - 96.6 / 98.6
     - 97.2 / 98.9
     - 98.2 / 99.3
   * - low-range amplifying crossover, MHz (``loop``)
     - 12 (target)
     - 17.5
     - 12.8
     - 15.2
     - 14.6
   * - phase margin amplifying, deg (``loop``)
     - 55 (row)
     - 73.5
     - 78.2
     - 77.3
     - 73.4
   * - phase margin in reset, deg (``loop``)
     - 45 (row)
     - 62.1
     - 48.8
     - 57.3
     - 58.2
   * - CMFB margin amplifying / reset, deg (``loop``)
     - 55 / 45 (rows)
     - 67.1 / 109.3
     - 62.6 / 116.0
     - 65.4 / 130.0
     - 62.2 / 105.9
   * - reference current after the ramp over its operating point (``startup``)
     - 0.95 to 1.05 (row)
     - 1.000
     - 1.000
     - 1.000
     - 1.000

The 4 fC TimeDIFF is longest at 1.32 V: the thresholds scale with the supply and the pulse does
not, and wcs capacitors also lower the CSA's gain, so the lowest charge settles closer to THR2
(11.8 ns at ff_hot_wcs, against 6.7 ns at ff_hot with bcs passives).

Shaper, comparator, DAC and bias
--------------------------------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit or target
     - ss_cold_high
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - shaper margin shaping / reset / CMFB, deg (``shloop``)
     - 55 / 45 / 55 (rows)
     - 86.2 / 64.1 / 77.2
     - 84.3 / 59.6 / 74.8
     - 85.2 / 58.1 / 73.9
     - 85.0 / 66.1 / 77.5
   * - shaper tail margin, mV (``shloop``)
     -
     - 204
     - 162
     - 90
     - 282
   * - comparator delay, ns; false trips, missed hits (``comparator``)
     - 0; 0
     - 2.23; 0, 0
     - 2.10; 0, 0
     - 2.12; 0, 0
     - 2.35; 0, 0
   * - trip point less threshold, mV (``comparator``)
     -
     - 0.09
     - -0.30
     - -0.53
     - 0.30
   * - threshold DNL, worst code of both selectors, LSB (``dnl``, nominal)
     - 0.5 (row, at 3 sigma)
     - no figure (0.064, one fallback point)
     - 0.056
     - 0.093
     - 0.085
   * - reference current over its sized 10 uA (``bias``)
     - within 30% (target)
     - 0.883
     - 1.092
     - 1.135
     - 0.850
   * - reference settling after the ramp, ns (``bias``)
     - 200 (target)
     - 29
     - 23
     - 57
     - 45

OTA headroom
------------

The least drain-source margin over saturation of each first-stage and second-stage device, in
mV, from ``headroom`` on the OTA's schematic, at the quiescent point, at both ends of a 0.3 V
output swing (a: outp high, b: outp low) and in reset:

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold_high
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - input pair / in reset
     - 380 / 460
     - 150 / 259
     - 345 / 444
     - 188 / 300
   * - tail / in reset
     - 359 / 276
     - 263 / 151
     - 180 / 78
     - 446 / 330
   * - folding sink / CMFB sink
     - 116 / 174
     - 55 / 139
     - 72 / 138
     - 98 / 174
   * - NMOS cascode, least over the swing
     - 313
     - 124
     - 83
     - 363
   * - PMOS cascode, least over the swing
     - 187
     - 24
     - 198
     - 15
   * - folding source, least over the swing
     - 66
     - 27
     - 50
     - 42
   * - second-stage NMOS load, swing end b
     - 34
     - **-79**
     - **-64**
     - 31

Findings
--------

No block stops working at a crossing, and every locked row that these benches print holds
there (``tdlow``, ``tdhigh``, ``enc``, ``ready`` and ``power`` were not run at the crossings). One
design target is missed, and the device behind it is close at a second crossing:

* At ff_hot_low (ff, 85 C, 1.08 V, bcs) the OTA gain falls to 73.7 dB at the low end of the
  output swing, under the 76 dB target, and the reset margin is 48.8 deg, inside the row's
  45 deg but under the 50 deg aimed at on the corners. ``headroom`` shows why: the second-stage
  NMOS load (90/2 um) leaves saturation by 79 mV at that end of the swing. The charge kept at DC
  is still 96.6% in the low range there. Mending it means a longer load or a lower output common
  mode, which changes the drawn core, so it is listed in ``signoff/pending`` and not mended.
* The same load is 64 mV into triode at ss_cold_bcs, where the gain over the swing is still
  76.5 dB.

Mismatch runs outside CI
------------------------

``signoff sim signoff/aquaslope.toml hit --corner tt --samples 30 --out build/hit30`` on commit
b0c579c (OTA extracted) counted both hits in all 30 samples. The largest shaper move after a
clamp release, one figure a sample, in mV:

.. list-table::
   :header-rows: 1

   * - Samples
     - Largest moves
   * - 1 to 10
     - 0.44, 0.33, 1.56, 0.66, 0.34, 1.09, 0.21, 1.02, 0.66, 0.19
   * - 11 to 20
     - 0.32, 0.92, 0.27, 0.31, 0.24, 0.10, 1.35, 0.32, 0.45, 0.77
   * - 21 to 30
     - 0.31, 0.28, 0.55, 0.62, 0.33, 0.63, 0.64, 1.92, 1.21, 0.56

They range from 0.10 to 1.92 mV, with a mean of 0.62 mV and a standard deviation of 0.44 mV:
1.94 mV at the mean plus 3 sigma, or 2.27 mV at three times their rms, against the 3 mV target.
The first 10 samples are the 10 of the CI run, with the same seeds. The run took 10.3 minutes on 8
cores and 78 CPU minutes.

DNL at ss_cold under mismatch
-----------------------------

CI judges the DNL row at tt only. A 30-sample run at ss_cold (``signoff sim
signoff/aquaslope.toml dnl --corner ss_cold --samples 30`` on commit b0c579c, schematic DAC)
was stopped with 14 samples finished (1 to 4, 6, 7, 9 to 12 and 14 to 17), because at ss_cold a
sample takes 2 to 8 minutes. In 4 of them (6, 10, 12 and 14) one point of the DC sweep
converged only through ngspice's transient fallback, so by the project's rule they give no
figure. Samples 1 to 14 were run again with the earlier sweep of 16 points a code, where 3
samples (3, 4 and 5) had such a point and the others none. Every sample finished in both sweeps
gave the same worst DNL to six digits, with or without a fallback point. Worst DNL of both
selectors, in LSB, with the sweeps that had a fallback point:

.. list-table::
   :header-rows: 1

   * - Sample
     - DNL
     - Fallback in
   * - 1, 2, 3, 4
     - 0.090, 0.097, 0.088, 0.090
     - 3 and 4: 16-point sweep only
   * - 5, 6, 7, 8
     - 0.093, 0.069, 0.082, 0.090
     - 5: 16-point sweep (the only one run); 6: 8-point sweep only
   * - 9, 10, 11, 12
     - 0.086, 0.090, 0.083, 0.087
     - 10 and 12: 8-point sweep only
   * - 13, 14, 15, 16, 17
     - 0.092, 0.086, 0.093, 0.093, 0.081
     - 14: 8-point sweep only

Sample 5 is the only one with no sweep free of a fallback point. Over the 17 seeds the worst is
0.097 LSB, against the 0.5 LSB row at 3 sigma, and the 16-point run of samples 1 to 14 prints
0.107 LSB at 3 sigma; since fallback points are in those sets, the figures stand as a record,
not as a result. The nominal ``dnl`` at ss_cold_high in the crossing run also had one fallback
point, so its 0.064 LSB above gives no figure either. A sweep that reaches every code without
the fallback at ss is open in ``signoff/pending``.

Other runs outside CI
---------------------

These come from ``signoff sim signoff/aquaslope.toml step settle --corner tt,ss_cold,ff_hot`` and
from a scratch copy of the ``loop`` and ``enc`` decks, all on commit 828e28f with the OTA
extracted.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
   * - charge kept 50 ns after a charge, low / high range, % (``step``)
     - 97.4 / 99.2
     - 97.3 / 99.2
     - 96.9 / 99.1
   * - peak of the stored 5 mV input difference over its final value after the null opens, %
       (``settle``, ``settle_kick_pct``)
     - 38.3
     - 67.1
     - 36.2
   * - its dip under the final value, % (``settle_ring_pct``)
     - 1.5
     - 0.0
     - 3.3
   * - left 50 ns after the null opens, uV (``settle_left_uv``)
     - 0.31
     - 19.3
     - 0.45
   * - stored difference, mV (``stored_mv``)
     - 5.000
     - 5.000
     - 5.000

The design review asks for less than 20% overshoot in this transient (R1). The stored difference
does not ring (its dip stays under 3.3%), but its first peak, which comes as the null switch
opens and holds its charge kick, is 36 to 67% above the final value; that is not separated here
from the loop's own overshoot, so the item stays open in ``signoff/pending``.

With the bench inductors of ``loop`` and ``enc`` at 10 GH instead of 1 GH (``lhold1`` and
``lhold2``), at tt, every phase margin and the ENC came out the same to six digits (75.8877,
58.0597, 65.6942 and 112.231 deg; 0.281546 fC), so the 1 GH holds do not load the loop.

The six-hit ``tdlow`` took 281 CPU seconds at tt run alone (``signoff sim signoff/aquaslope.toml
tdlow --corner tt``), within the 5 CPU-minute budget; with 8 runs in parallel in CI each six-hit
run took 308 to 332 s. The same host ran one ``hit`` run in 128 s early in the day and in 168 s
later, so these times carry about 30% of spread.
