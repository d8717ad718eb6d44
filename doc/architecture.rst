Channel architecture, second revision
=====================================

The first cut of the channel worked at typical, but its preamplifier OTA reached only 55 to
57 dB, so the CSA kept about 70% of the charge, and most corner and mismatch failures followed
from that. This revision changes the preamplifier OTA, its reset compensation, the feedback and
null switches, the bias reference, the reset timing and the choice of the threshold codes. The
shaper, comparators, DAC and the sequencer's phase order stay as the channel architecture
describes them. Channel figures quoted here come from `signoff run signoff/aquaslope.toml` on
commit b0c579c, in which the OTA is its extracted layout and the other blocks are schematics;
crossing figures come from the runs in Crossing-corner runs.

Preamplifier OTA
----------------

The OTA keeps its PMOS input pair, because the CSA resets its inputs near VCM_RST (0.2 VDD) and
a PMOS cascode stacked on that pair has no headroom at ss, 0 C, 1.08 V. The first stage is
folded. The pair's drains go to two folding nodes held near 0.3 V by NMOS cascodes, and each
first-stage output (x1, x2) sits between that NMOS cascode and a PMOS cascode. The second stage
is a PMOS common source with an NMOS load, so x sits one PMOS gate-source voltage under VDD
(0.55 to 0.9 V over the corners), where both cascodes have room.

.. list-table::
   :header-rows: 1

   * - Device
     - Current a side
     - L
     - Role
   * - input pair (PMOS), 1080 um
     - 400 uA, tail 0.8 mA
     - 0.5 um
     - gm1 near 8 mS in weak inversion, gate near 3.7 pF
   * - folding sink (NMOS)
     - 0.4 mA fixed and 0.2 mA from the CMFB
     - 2 and 1 um
     - pair current and folding current
   * - NMOS cascode
     - 200 uA
     - 1 um
     - holds the folding node near 0.3 V
   * - PMOS cascode and folding source
     - 200 uA
     - 0.3 and 0.5 um
     - folding current, common-mode diode load
   * - second stage (PMOS) and its NMOS load
     - 500 uA
     - 0.5 and 2 um
     - gain near 40

Each folding source is split in two halves, one gated by x1 and one by x2. For a difference
their currents cancel, so x keeps its high resistance, while for the common mode they act as a
diode, which defines the common mode of x without a second CMFB loop. The CMFB senses half the
output common mode in the CSA network (100 kOhm and 50 kOhm rppd, bypassed by 39 fF), compares
it with half of its reference in a degenerated PMOS pair, and sets the CMFB part of the folding
sinks. The sense divider sits outside the OTA cell, so the loop bench breaks both loops at the
OTA outputs.

The DC gain comes to 86.8 to 87.4 dB over the three corners (`loop`), and 78.3 to 83.1 dB at
the ends of a 0.3 V swing on each output. The CSA keeps 97.5 to 97.9% of the charge at DC in the
low range and 99.0 to 99.2% in the high range. The Miller capacitor is 60 fF, because the devices
on x add about 0.25 pF, and the low-range amplifying loop crosses over at 14.7 to 15.9 MHz.

Reset compensation
------------------

In reset the OTA drives 20 pF behind 50 ohm through the feedback switch at a feedback factor
near one. A 12 pF cap_cmim a side with a 455 ohm rppd nulling resistor is switched in as a
second Miller capacitor. Its first-stage plate is cut by a 400 um PMOS alone, because x sits
near mid-supply, where an NMOS switch is off at every corner and a transmission gate is off at
ss_cold; that PMOS adds 100 to 300 ohm to the nulling resistance. The output plate is cut by a
transmission gate. While out, both plates are held through 1 MOhm devices at vpark (a diode at
the second stage's current density, the quiescent level of x) and at the CMFB reference, so
neither the OTA nor a bias line is kicked when they switch.

The reset margin is 52.5 deg at ff_hot, 58.1 deg at tt and 64.5 deg at ss_cold.
The nulling resistor and the capacitor also leave a slow closed-loop pole near their zero,
1/(2 pi R C), about 12 MHz, and the input difference that the reset must store settles with it.
That sets the length of the settle phase (below).

Feedback, null and their switches
---------------------------------

Each feedback switch is a T of NMOS halves, 20/0.13 um on the output side and 10/0.13 um on the
input side, with the middle held at VCM_RST by a 2/0.13 um NMOS while the switch is open. The
inner half is the narrower one, because its channel charge lands on the input and its mismatch
stays there as a step. An open single switch leaked several nA from the output
into the input at ff_hot, and the mismatch of that leakage ramped the shaper output by tens of
mV per us. With the middle held, the inner half sees almost no drain-source voltage.

Release step
------------

After the feedback switch opens, only charge on the input nets stays, because the loop
restores every other node. Three causes were found in the `hit` runs at tt, ss_cold, ff_hot and
over 10 mismatch samples.

Unsettled reset
   The reset must store the OTA's input difference to about 7 uV, because the CSA's noise gain
   (about 290) turns any error there into an output step. With a 14 pF capacitor and 520 ohm
   the stored difference settled with a 13 ns time constant, and after 5 settle cycles a
   40 fC hit left 36 mV at the CSA output at ss_cold, growing with the charge. With 12 pF,
   455 ohm and 10 settle cycles it is 1.4 mV for 40 fC at ss_cold.

CMFB current step
   The output common mode steps from the reset level to VCM_AMP when the feedback switch opens,
   so the CMFB part of the folding sinks changes by about 20 uA. The mismatch of that change is
   an input offset step (0.24 uA a sigma for 32/0.5 um sinks, 30 uV at the input, 9 mV at the
   CSA). The CMFB sinks are 64/1 um. An attempt to move the CMFB to the second-stage loads,
   which keeps the first stage free of common-mode current, gave a common-mode loop gain below
   one, because the output node is a low-impedance node.

Shaper reset
   Shorting C2 and R2 changes the shaper's DC gain for its own offset from 2.5 to 1, so the
   shaper output stepped by 1.5 times its offset (up to 40 mV) when shr opened. `shr` now
   opens when the feedback phase ends, 95 ns before the clamps, so that step is settled when
   they open.

The budget is a shaper output that moves by at most 3 mV from clamp release to 150 ns later,
at 3 sigma of the mismatch samples and at every corner, printed by `hit` as `release_step_mv`.
What is left after these fixes is mostly the step of about 8 mV at the CSA (in the worst sample)
when the reset compensation is switched out at the start of release, which the shaper passes on
with a tail of about 23 ns. A release of 11 cycles leaves 0.30 to 0.37 mV at the three corners
and 0.10 to 1.92 mV over 30 mismatch samples at tt, 1.94 mV at their mean plus 3 sigma.

Reset timing
------------

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - cc
     - nul
     - fb
     - shr
     - clamp
     - clr
   * - compensate
     - 2
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - null
     - 1
     - 1
     - 1
     - 0
     - 1
     - 1
     - 1
   * - feedback
     - 4
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - settle
     - 10
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1
   * - open
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - 1
   * - release
     - 11
     - 0
     - 0
     - 0
     - 0
     - 1
     - 1
   * - arm
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The reset takes 30 cycles (150 ns), so the channel is ready 178.1 ns after a 100 fC hit at every
corner (`ready`), inside the specification's 200 ns. The 120 ns stretch is given up for a reset
that stores the offset to the accuracy above and lets the release step settle before the clamps
open: over 10 mismatch samples at tt the largest shaper move after a clamp release is 0.19 to
1.56 mV with 11 release cycles, against 0.33 to 3.23 mV with 8.

Bias reference
--------------

The reference is a beta multiplier in weak inversion at 5 uA a branch with an rsil resistor
whose temperature coefficient offsets the core's, and matched NMOS cascodes against the supply.
Its outputs stay within 15% of 10 uA at every corner and crossing and settle within 60 ns of the
supply ramp (`bias`). Every transient bench releases `rst_n` 100 ns after a 200 ns ramp.

Thresholds
----------

The codes follow from the noise. THR1 at the comparator input, less a 3-sigma comparator offset
(4.5 mV) and the release-move budget (3 mV), must be at least five rms noise sigmas at every
corner, and the lowest charge must settle at least 1.3 times above THR2 plus a 3-sigma offset.
The thresholds scale with VDD. `enc` prints `thr1_margin_sigma` from the noise at the comparator
input (its own preamplifier included) and the THR1 voltage at that corner's supply. The codes
are the reset values of the configuration register (Configuration register and serial
interface), which drives the DAC in every channel bench. `enc` and the model's DAC deck read the
same two codes from one include file, and a test holds the register's reset word to them.

The codes are 134 (33.5 mV at 1.2 V) and 176 (44 mV). THR1 then stands 5.66 noise sigmas clear at
tt, 5.72 at ss_cold and 5.12 at ff_hot, where the comparator input sees 4.6, 4.0 and 5.7 mV rms.
The 4 fC step at the comparator input is 65, 60 and 71 mV, 1.35, 1.37 and 1.34 times THR2 plus
4.5 mV. The noise rule puts THR1 at code 132 or more (set by ff_hot), and the THR2 rule puts
THR2 at code 182 or less (set by tt and ff_hot); 134 and 176 sit two and six codes inside.

Tube signals and in-situ calibration
------------------------------------

A drift tube differs from the bench's ideal hit in three ways that the channel must handle. Its
capacitance depends on the tube's length, so the detector is not matched by the fixed 20 pF
dummy. Its current goes on after the leading edge as roughly i0/(1 + t/t0) while the ions drift.
And each channel's calibration curve must be taken on the chip. This revision adds a valid window
that refuses slow ramps, a programmable dead time, and test-pulse injection owned by the
sequencer. The configuration register gains the fields ``dead`` and ``tp``, and the valid
window's reset value becomes 4 cycles (Configuration register and serial interface).

Valid window and dead time
   A hit is valid only if q2 follows q1 within the window. The longest true TimeDIFF is 11.8 ns
   (4 fC, ff, 85 C, 1.32 V, wcs passives), and 4 cycles pass every TimeDIFF up to 20 ns whatever
   the clock phase while refusing every one from 30 ns. The ion tail integrates on the floating
   CSA input after each re-arm and ramps the shaper slowly, so a window of this length refuses
   most tail ramps. After a measurement the reset can also hold the CSA in unity feedback for
   ``dead`` times 40 ns, with the switches of the settle phase, so the tail flows through the
   closed feedback switch instead of charging Cf. A refresh, a restart and the power-on reset
   skip the dead time. Its reset value is 0, because the ``ready`` row of the specification is
   measured with the reset values, and a tube setting (dead time and window) is given in the
   datasheet with ``ready`` then 178 ns plus the dead time. A refused trip still resets the
   channel, so the tail can keep the channel busy but never drives the CSA out of its swing.

Test-pulse injection
   A 100 fF cap_cmim (``testpulse`` block) sits on the detector input with its free plate
   switched from vss to an external level ``vcal`` while ``strobe`` is high, so it injects
   C_inj times ``vcal`` (4 to 100 fC for 40 mV to 1 V). An equal capacitor with the same switches
   held at vss sits on the dummy input, so both inputs keep one capacitance. C_inj and Cf are both
   cap_cmim, so the test charge in units of Cf holds over the passive corners, while the absolute
   charge carries the MIM's 0.9 to 1.1 corner spread, a scale for the whole die. The sequencer
   owns ``strobe``, because the CSA has no DC path: a strobe that fell while the channel is armed
   would leave its negative charge on the input until the next reset (a 4 fC pulse puts the
   shaper 74 mV low). A rising request on the ``tp`` pin raises ``strobe`` only while the channel
   is armed with no hit in flight and the ``tp`` bit is set, and ``strobe`` falls only when the
   reset enters the feedback phase, so the injected charge leaves through the closed feedback
   switch.

Unmatched detector
   The common-mode step of the CSA outputs when ``fb`` opens (about 0.21 V at tt, 0.72 of the
   CMFB reference step, because the CMFB loop gain is low) and the feedback switches' channel
   charge both reach each floating input as common-mode charge, about +17 fC and -17 fC at tt in
   the low range. With the detector at 15 or 25 pF against the 20 pF dummy the loop turns that
   into a difference. At tt in the low range the two nearly cancel in their final value, but the
   switch charge arrives at the edge and the output's common mode follows some 15 ns later, so the
   difference rises to about 50 mV at the CSA and is still moving when the clamps open. Two
   designs that cancel the charge at the input were tried (Design failures, Release step with a
   detector unlike its dummy) and neither met the 3 mV release budget, so this item stays open.
