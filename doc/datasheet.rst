aquaslope charge front-end channel
==================================

aquaslope is one readout channel for a drift-tube muon tracker, in IHP SG13G2 at 1.2 V. It takes
the charge of a hit from the detector (20 pF behind 50 ohm), shapes it, and gives the time
between two threshold crossings on the leading edge of the shaped pulse as a digital pulse,
``timediff``. That time falls monotonically with the charge, so a calibration curve turns it
back into charge. After every hit the whole chain is reset and ``ready`` rises again. Two ranges
are selected by the configuration register: 4 to 40 fC and 10 to 100 fC.

Inside, a fully differential charge-sensitive preamplifier (CSA, 80 fF or 200 fF feedback) drives
a single-pole shaper (15 ns, gain 1.5), whose output is AC-coupled into two latching comparators.
An 8-bit resistor-string DAC sets their thresholds THR1 and THR2. The channel logic (configuration
register and sequencer, 200 MHz) forms ``timediff`` as ``q1 & ~q2`` and runs the reset phases.
The design is described in Channel architecture, second revision, and Configuration register and
serial interface.

Every figure below comes from ``.ci/run`` on a clean clone of commit eba0c98, which runs
``signoff run signoff/aquaslope.toml`` whole, unless it says otherwise. The source column tells
how the circuit was simulated:

====  ===========================================================================
X     channel bench, preamplifier OTA as extracted from its layout, every other block
      a schematic with junction areas and estimated wire loads
S     schematic
M     the channel model, its parameters from block runs at that corner with the OTA
      extracted (Channel model and calibration)
R     RTL in Icarus
F     OpenROAD flow and its timing at the slow and fast corners with a 5% derate
====  ===========================================================================

Minimum and maximum are over the three corners (tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V, 0 C,
wcs passives; ff_hot: ff, 1.32 V, 85 C, bcs passives), and typical is tt.

Pins
----

=============  =========  =============================================================
Pin            Direction  Function
=============  =========  =============================================================
``in``         input      detector, DC-coupled, 20 pF behind 50 ohm
``dummy``      input      matching dummy, 20 pF behind 50 ohm
``vcal``       input      test-pulse level, 40 mV to 1 V for 4 to 100 fC
``vdd``        supply     1.08 to 1.32 V
``vss``        supply     ground
``clk``        input      200 MHz channel clock
``rst_n``      input      asynchronous reset, low active, synchronised inside
``sclk``       input      serial clock of the configuration register, up to 250 MHz
``sdata``      input      serial data, sampled on rising ``sclk``, MSB first
``load``       input      takes the shifted word on its rising edge; tie low when unused
``tp``         input      test-pulse request on its rising edge, asynchronous; tie low when unused
``timediff``   output     high from the THR1 crossing to the THR2 crossing of a hit
``ready``      output     high while the channel can take a hit
``valid``      output     high from the end of a complete measurement to the next arm
``strobe``     output     test-pulse edge, high from an accepted request to the next feedback phase
=============  =========  =============================================================

The analog channel (``spice/channel.spice``) has the switch controls, the threshold codes, the
range bit and ``strobe`` as pins as well, and the logic (``rtl/channel_logic.sv``) drives them.

Configuration register
----------------------

======  ==========  =====  ========================================================
Bits    Field       Reset  Meaning
======  ==========  =====  ========================================================
58:51   code1       134    THR1 code, 0.25 mV x VDD / 1.2 V a step above REF
50:43   code2       176    THR2 code, must be above code1
42      rng         0      0 for 4 to 40 fC, 1 for 10 to 100 fC
41:37   timeout     4      valid window in clock cycles (every TimeDIFF to 15 ns passes)
36:33   compensate  2      reset phase lengths in clock cycles
32:29   null        1
28:25   feedback    4
24:21   settle      10
20:17   open        1
16:13   release     11
12:9    arm         1
8:1     dead        0      dead time after a measurement, in steps of 40 ns
0       tp          0      test pulses enabled
======  ==========  =====  ========================================================

A word is shifted in on ``sclk`` (MSB first) and taken when ``load`` rises, after which the
channel runs a full reset with the new settings. ``sclk`` must be idle while ``load`` is high,
and ``load`` must stay high for at least 20 ns, or until 30 ns after ``rst_n`` rises when it
is raised during reset. A word with code2 not above code1 is refused. A length or timeout of 0
acts as 1. The window, the dead time and the test pulses are described in Configuration register
and serial interface. Only the reset values are covered by the transistor benches.

Operating conditions
--------------------

=======================  ===============================
Supply                   1.08 to 1.32 V
Temperature              0 to 85 C
Clock                    200 MHz
Detector                 20 pF behind 50 ohm, with a matching dummy
Input charge             4 to 40 fC (low range), 10 to 100 fC (high range), positive
=======================  ===============================

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 8 8 8 8 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source (bench)
   * - TimeDIFF, first hit after power-up
     - 4 fC, low range
     - 6.67
     - 6.83
     - 6.86
     - ns
     - X (``hit``)
   * - TimeDIFF
     - 40 fC, low range
     - 0.78
     - 0.82
     - 0.87
     - ns
     - X (``hit``)
   * - TimeDIFF, first hit after power-up and a load
     - 10 fC, high range
     - 5.08
     - 5.65
     - 5.89
     - ns
     - X (``tdhigh``)
   * - TimeDIFF
     - 100 fC, high range
     - 0.559
     - 0.593
     - 0.624
     - ns
     - X (``tdhigh``)
   * - Least TimeDIFF drop between neighbouring charges (limit 0.001)
     - six charges, low range
     - 0.242
     - 0.258
     - 0.282
     - ns
     - X (``tdlow``)
   * - Least TimeDIFF drop between neighbouring charges (limit 0.001)
     - six charges, high range
     - 0.158
     - 0.173
     - 0.181
     - ns
     - X (``tdhigh``)
   * - Recovered-charge error after calibration (limit 8)
     - low range
     - 0.87
     - 0.89
     - 0.91
     - %
     - M (``model``)
   * - Recovered-charge error after calibration (limit 8)
     - high range
     - 0.92
     - 0.95
     - 1.06
     - %
     - M (``model``)
   * - Model TimeDIFF against transistors (limit 5)
     - 20 fC, high range, tt
     -
     - 0.26
     -
     - %
     - M, X (``model``)
   * - ENC (limit 0.5, stretch 0.3)
     - low range, .noise estimate
     - 0.263
     - 0.282
     - 0.322
     - fC
     - X (``enc``)
   * - Charge noise through TimeDIFF
     - 4 fC / 40 fC, low range
     - 0.39 / 5.4
     - 0.41 / 5.6
     - 0.45 / 6.3
     - fC
     - M (``model``)
   * - Charge noise through TimeDIFF
     - 10 fC / 100 fC, high range
     - 0.52 / 8.8
     - 0.53 / 8.9
     - 0.58 / 10.0
     - fC
     - M (``model``)
   * - Ready after a hit (limit 200, stretch 120)
     - 100 fC, high range
     - 178.10
     - 178.11
     - 178.14
     - ns
     - X (``ready``)
   * - Shaper baseline error at ready (limit 2)
     - 200 ns after 100 fC
     - 0.005
     - 0.017
     - 1.20
     - mV
     - X (``ready``)
   * - Shaper move after a clamp release
     - over the two resets of ``hit``
     - 0.30
     - 0.34
     - 0.37
     - mV
     - X (``hit``)
   * - Supply power (limit 7)
     - tt
     -
     - 5.35
     -
     - mW
     - X (``power``)
   * - THR1 / THR2 above REF
     - codes 134 / 176
     - 29.9 / 39.3
     - 33.5 / 44.0
     - 37.1 / 48.6
     - mV
     - S (``model``)
   * - Comparator trip level above its tap
     - comparator 1 / 2, at the shaper output
     - 0.75 / 1.81
     - 1.99 / 3.35
     - 3.45 / 5.13
     - mV
     - S (``model``)
   * - Comparator delay past its level
     - ramp of 10 mV/ns
     - 1.88
     - 1.97
     - 2.22
     - ns
     - S (``model``)
   * - CSA charge gain
     - low / high range
     - 11.2 / 4.52
     - 12.3 / 4.97
     - 13.6 / 5.50
     - mV/fC
     - M (``model``)
   * - Shaper time constant
     - 
     - 12.2
     - 15.3
     - 18.7
     - ns
     - S (``model``)
   * - Preamplifier loop phase margin (limit 55 / 45)
     - amplifying / in reset
     - 73.1 / 52.5
     - 75.9 / 58.1
     - 77.4 / 64.5
     - deg
     - X (``loop``)
   * - Preamplifier CMFB phase margin (limit 55 / 45)
     - amplifying / in reset
     - 59.9 / 107.6
     - 65.7 / 112.2
     - 68.3 / 119.0
     - deg
     - X (``loop``)
   * - Shaper phase margin (limit 55 / 45 / 55)
     - shaping / reset / CMFB
     - 83.7 / 62.0 / 75.6
     - 85.5 / 62.0 / 76.1
     - 86.3 / 62.2 / 76.1
     - deg
     - S (``shloop``)
   * - Reference current after a supply ramp, over its operating point (limit 0.95 to 1.05)
     - ramp from zero in 1 us
     - 1.000
     - 1.000
     - 1.000
     - 
     - S (``startup``)
   * - Threshold DNL, 3 sigma (limit 0.5)
     - 30 mismatch samples, tt
     -
     - 0.090
     -
     - LSB
     - S (``dnl``)
   * - Logic bench failures / unknown outputs after reset
     - 
     -
     - 0 / 0
     -
     - 
     - R (``logic``)
   * - Logic routing violations, worst setup / hold slack
     - 200 MHz, slow and fast
     -
     - 0, 0.649 / 0.114
     -
     - ns
     - F (``flow``)

The ENC and the noise through TimeDIFF are .noise estimates over 10 kHz to 1 GHz, because
ngspice has no periodic noise analysis. At the high end of each range the noise through
TimeDIFF is dominated by the slow part of the baseline noise, which the two slopes no longer
cancel (Channel model and calibration, TimeDIFF-referred noise).

Calibration
-----------

A charge is recovered from TimeDIFF with one curve per range and corner,

    TD = tau ln((Q - q1) / (Q - q2)) + t0,    Q = (q1 - r q2) / (1 - r),  r = exp((TD - t0) / tau)

fitted by the model (Channel model and calibration) to 121 charges per range. The model takes
its parameters at each corner from block runs with the OTA extracted, and agrees with the
transistors at 20 fC in the high range at tt. The inverse-charge form of Integrated readout
systems for particle detectors, section 3.3, is fitted as well and is much worse at the low end
of each range.

Coefficients from the ``model`` bench in the same run (seconds and coulombs in the formula,
shown here in ns and fC):

==========  =======  =========  =========  =========  =========  ===========
Range       Corner   tau (ns)   q1 (fC)    q2 (fC)    t0 (ns)    Worst error
==========  =======  =========  =========  =========  =========  ===========
low         tt       2.785      -2.079     3.475      0.419      0.89%
low         ss_cold  3.089      -2.183     3.420      0.451      0.87%
low         ff_hot   2.462      -2.257     3.520      0.399      0.91%
high        tt       2.784      -0.459     8.687      0.333      0.95%
high        ss_cold  3.869      0.909      8.224      0.355      0.92%
high        ff_hot   2.059      -2.318     8.829      0.320      1.06%
==========  =======  =========  =========  =========  =========  ===========

With the inverse-charge form TD = k / Q the worst errors are 26.5 to 27.5% (low) and 22.5 to
27.3% (high), and with k / (Q - q0) + t0 they are 2.0 to 2.2% and 1.3 to 2.0%. The fit trades
tau against q1, so the coefficients move more between corners than the curves do. A fitted
curve holds for one corner. On a chip, each channel's curve is taken from known test charges.

.. image:: plots/timediff_low.png
.. image:: plots/timediff_high.png
.. image:: plots/calibration_low.png
.. image:: plots/calibration_high.png

The first hit after power-up or after a load comes while THR1 is still recovering from the
reset, and its TimeDIFF is shorter than later hits'. At 20 fC in the high range at tt it was
1.807 ns in an earlier version of the ``model`` bench's channel deck, which hit right after
power-up, against 1.964 ns for the hit after the next reset in the run above. Calibration data
should skip it.

Tube signals and test pulses
----------------------------

Each channel is calibrated on the chip with its own test pulses. A 100 fF cap_cmim on the
detector input, driven through 12 kOhm, moves from vss to ``vcal`` while ``strobe`` is high and
injects C_inj times ``vcal``. An equal capacitor sits on the dummy input. The procedure is:

1. Set the ``tp`` bit and the range, and keep ``load`` low.
2. Set ``vcal`` while ``strobe`` is low, wait for ``ready``, and raise ``tp``.
3. Read the TimeDIFF when ``valid`` rises. ``strobe`` falls in the next reset's feedback phase,
   and the next request may come once ``ready`` is high again.
4. Repeat over at least six levels a range and fit the calibration curve (Calibration, above) in
   units of C_inj times ``vcal``.

A request is taken only while the channel is armed with no hit in flight, and is otherwise
dropped. ``vcal`` must not change while ``strobe`` is high, and a level below THR1 makes no hit,
so ``strobe`` then stays high until the refresh reset (an open item). C_inj carries the MIM's
corner spread of 0.9 to 1.1, a scale for the whole die that the ratio to Cf does not see, so
absolute charge needs one external reference charge a die.

==============================================  =========  =========  =========
TimeDIFF at 10 fC, low range (``tpcompare``)    tt         ss_cold    ff_hot
==============================================  =========  =========  =========
detector hit, ns (X)                            2.175      2.329      2.054
test pulse of 100 fF times 0.1 V, ns (X)        2.162      2.152      2.238
==============================================  =========  =========  =========

These come from ``signoff sim`` of ``tpcompare`` on commit 82ae99c (OTA extracted, other blocks schematic). At tt the
test pulse is within 0.57% of the hit. At ss_cold and ff_hot the capacitor's corner (wcs and bcs)
moves the test charge by about 10% against the bench's fixed 10 fC, which is the scale above.

A drift tube's current goes on after the leading edge as roughly i0/(1 + t/t0), and after each
re-arm the CSA integrates what is left. The ``tail`` benches drive the detector with t0 = 5 ns for
3 us after a hit at the top of each range (40 fC low, 100 fC high, i0 set so that the first 20 ns
hold that charge). With the reset values (no dead time, 4-cycle window) the tail gave 3 to 4
false valid hits at every corner in both ranges, and with a dead time of 560 ns one at ss_cold in
the low range. From 600 ns on it gave none at tt, ss_cold and ff_hot in both ranges (``signoff
sim`` of ``tail`` and ``tail_high`` with the dead time swept, OTA extracted, other blocks
schematic). The tube setting is therefore a dead time of 800 ns (``dead`` = 20), 200 ns over the
last clean step, with the 4-cycle window, and ``tail_low`` and ``tail_high`` hold it to no false
hit at every corner in CI. ``ready`` after a hit is then 178 ns plus the dead time, 978 ns. For
hits arriving at random, a channel is armed for a fraction 1/(1 + rate times 978 ns) of them:
91% at 100 kHz and 51% at 1 MHz a channel. A later small hit riding on the tail sees the tail's
slope on its edge; the recovery curve of ``make tail-recovery`` is not recorded yet.

TimeDIFF depends on the detector's capacitance, which is why the curve is taken on the chip.
With detector and dummy both at 15, 20 and 25 pF the second 4 fC hit gave 6.81, 7.37 and
7.97 ns (commit 5f7eb6b, tt). With the detector alone at 15 or 25 pF against the 20 pF dummy the
common-mode charge at the release becomes a step that is still moving when the clamps open
(7.9 and 7.3 mV at tt against a 3 mV budget), and the first 4 fC hit gave 5.14 and 12.82 ns
against 6.86 ns (``hit`` with ``--at cdet=15p,25p``, commit c0dd24a). That case is open.

Reset timing
------------

After q2 (or the timeout) the sequencer runs these phases, with the reset values:

==============  ======  ===========================================================
Phase           Cycles  Switches
==============  ======  ===========================================================
compensate      2       reset compensation in
null            1       CSA inputs shorted to each other, shaper reset, comparators
                        clamped and cleared
feedback        4       as null, with the feedback switch closed
settle          10      input short and shaper reset open, feedback still closed
open            1       feedback open
release         11      reset compensation out, comparators still clamped
arm             1       clamps open, ``ready`` rises at the end
==============  ======  ===========================================================

The reset takes 30 cycles (150 ns), and ``ready`` rises 178 ns after a 100 fC hit. The first
reset after ``rst_n`` holds the comparators cleared throughout, as does the reset after a load.
A refresh reset runs after 3200 idle cycles (16 us) to renew the stored levels. A nonzero
``dead`` adds a dead phase with the switches of settle between feedback and settle, after a
measurement only.

.. image:: plots/hit.png

Stability
---------

.. image:: plots/loop.png

Threshold DAC
-------------

.. image:: plots/dnl.png

Layout
------

The preamplifier OTA is drawn (Drawn preamplifier OTA) and is simulated as extracted in every
channel bench. The other blocks are schematics with junction areas and estimated wire loads.

.. image:: plots/ota_layout.png

What is not met
---------------

Every locked row of the specification is met in the run above. These are open
(``signoff/pending``):

=======================  ==============================================================
Item                     State
=======================  ==============================================================
ENC stretch (0.3 fC)     0.322 fC at ff_hot; about 95% of the noise power is the CSA's and
                         the detector's
Ready stretch (120 ns)   178.1 ns; the 30-cycle reset stores the OTA's input difference and
                         lets the release step settle
OTA gain over the swing  73.7 dB at the ff, 85 C, 1.08 V crossing against a 76 dB design
                         target; no attempt yet
DNL at ss_cold           some mismatch samples reach a sweep point only through ngspice's
                         transient fallback, after four sweep schemes
Settle-edge overshoot    the first peak after the null opens is 36 to 67% of the stored
                         offset, against a 20% design aim
Unmatched detector       with 15 or 25 pF against the 20 pF dummy the release step is 7.9
                         and 7.3 mV at tt against 3 mV (Tube signals, below)
Test-pulse calibration   the fit of each range from the channel's own test pulses is not
                         built yet
First hit                about 7% short at 4 fC after power-up or a load
=======================  ==============================================================

The first hit after power-up or a load gives a TimeDIFF about 8% short at 20 fC in the high
range (Calibration, above). The logic's timing covers the standard-cell corners of the flow, not
a layout of the logic beside the channel.
