Channel architecture, second revision
=====================================

The first cut of the channel worked at typical, but its preamplifier OTA reached only 55 to
57 dB, so the CSA kept about 70% of the charge and most corner and mismatch failures followed
from that. This revision changes the preamplifier OTA, the way its reset compensation is
switched, the opening of the feedback switch, the bias reference and the choice of the
threshold codes. The rest of the channel (shaper, comparators, DAC, sequencer phases) stays as
the channel architecture describes it.

Preamplifier OTA
----------------

The OTA keeps its PMOS input pair, because the CSA resets its inputs at VCM_RST (0.2 VDD,
0.22 V at 1.08 V), and a PMOS cascode stacked on that pair has no headroom at ss, 0 C, 1.08 V.
The first stage is therefore folded. The pair's drains go to two folding nodes held near 0.3 V
by NMOS cascodes, and each first-stage output (x1, x2) sits between that NMOS cascode and a PMOS
cascode under a PMOS current source. The second stage is a PMOS common source with an NMOS
current-source load, so the first-stage output sits one PMOS gate-source voltage under VDD,
0.5 to 0.85 V over the corners, where both cascodes have room. With an NMOS second stage the
output node would sit near 0.3 V at ff, 85 C, which leaves the NMOS cascode and its sink no
room above the folding node.

.. list-table::
   :header-rows: 1

   * - Device
     - Current a side
     - L
     - Role
   * - input pair (PMOS)
     - 625 uA, tail 1.25 mA
     - 1 um
     - gm1 near 8 mS, input capacitance near 5 pF
   * - folding sink (NMOS)
     - 925 uA
     - 1 um
     - about 0.7 mA fixed and 0.2 mA set by the CMFB
   * - NMOS cascode
     - 300 uA
     - 0.5 um
     - holds the folding node near 0.3 V
   * - PMOS cascode and source
     - 300 uA
     - 0.5 and 1 um
     - the folding current
   * - second stage (PMOS) and its NMOS load
     - 500 uA
     - 0.5 and 1 um
     - gain near 30

The gain is set by the NMOS side of the first-stage output, about the cascode's intrinsic gain
(about 27) times the sink's output resistance in parallel with the pair's (about 3.5 kOhm), near
100 kOhm. With gm1 near 8 mS the first stage gives about 58 dB, and with the second stage the
DC gain comes to about 88 dB at tt. The budget is at least 76 dB at every corner and crossing,
which keeps 98% of the charge in the low range at DC. The closed-loop rise of the low range is
about 12 ns, so 50 ns after a charge about 97% of it is on Cf. `loop` prints `a0_db` and
`charge_kept_pct` for both ranges, at DC and from a step 50 ns after the charge, and the
headroom of every first-stage device (drain-source voltage less saturation voltage).

The CMFB keeps the structure of the first cut: a PMOS pair compares half of the sensed output
common mode with half of the reference, and its NMOS diode sets the CMFB part of each folding
sink. The common-mode loop passes through both stages and is compensated by the Miller
capacitors, as the differential loop is. The static output common-mode error of the first cut
(0.40 V against 0.55 V) came from its degeneration, and the new loop is sized to land within
30 mV of VCM_AMP.

The folding current adds about 0.6 mA. The OTA draws about 3.2 mA in all, and the channel's
power at tt comes to about 6.5 mW against the specification's 7 mW.

Reset compensation
------------------

Amplifying, the Miller capacitor (0.3 pF) with its nulling resistor sets a unity-gain frequency
near 4 GHz, and the low-range loop (feedback factor 0.0032) crosses over near 13 MHz, above the
12 MHz budget. In reset the feedback factor is
near one and the OTA drives 20 pF behind 50 ohm through the feedback switch, so 5 pF a side with
a 1 kOhm nulling resistor is switched in parallel. The folding node adds a pole near 800 MHz,
which costs a few degrees at the reset crossover near 130 MHz, and the reset margin is held to
at least 50 deg at every corner on the schematic to leave room for the layout.

While switched out, each reset capacitor is disconnected at both plates by a transmission gate
at each end. Its first-stage plate is parked at the PMOS bias diode (vbp), whose current density
equals the second stage's, so it is the quiescent level of x. Its output plate is parked at the
OTA's common-mode reference. A capacitor left on x would load the first stage through whatever
holds its free plate, which capped the gain that a pulse sees near 66 dB in the first cut.

Release step
------------

After the feedback switch opens, only charge that lands on the input nets stays, because the
loop restores every other node. Three sources put charge there.

Charge injection of the feedback switches
   Each switch leaves part of its channel charge on its input net, and the difference between
   the two sides is a hit of that size. The switches go to the minimum length, 16 um wide
   (about 150 ohm at ss_cold), which has a fifth of the channel charge of the first cut's
   40/0.3 um for the same resistance, and their gate falls through an rppd and cap_cmim RC of
   about 2 ns, so most of the charge leaves while the switch still conducts and the loop takes
   it back.

The output common-mode step
   Opening the switch steps the CMFB reference from VCM_RST to VCM_AMP, about 0.3 V. Through
   the two Cf it moves charge onto the inputs, and only their mismatch (0.14% sigma for 80 fF
   cap_cmim) is differential, about 0.03 fC. The change of the OTA's own offset with its output
   common mode is referred to the input through the first stage's gain (about 60 dB), so it is
   a few uV.

Removing the reset compensation
   The reset switches sit on x and the outputs, which the loop restores, so they leave no
   lasting step. They are switched out one cycle after the feedback switch opens, as before.

The budget is a shaper output that moves by at most 3 mV from clamp release to 150 ns later,
at 3 sigma of the mismatch samples and at every corner. `hit` prints it as `release_step_mv`.
If the step is larger than about 5 mV at the shaper, release is lengthened, up to 13 cycles
(ready near 157 ns, inside the specification's 200 ns).

Bias reference
--------------

The first cut's reference current spread from -24% to +44% over the corners and settled about
600 ns after the supply ramp. The new reference must stay within 30% of 10 uA at every corner
and crossing and settle within 200 ns of the ramp. Every transient bench then releases `rst_n`
about 350 ns after the start of the ramp and fires its first hit after `ready`, which also
shortens each transient by about 0.6 us.

Thresholds
----------

The codes follow from the noise. THR1 at the comparator input, less a 3-sigma comparator offset
(4.5 mV) and the release-move budget (3 mV), must be at least five rms noise sigmas at every
corner, and the lowest charge must settle at least 1.3 times above THR2 plus a 3-sigma offset.
With the charge kept, 4 fC gives about 70 mV at the shaper and 63 mV at the comparator input
(coupling ratio near 0.9). For an expected noise near 4 mV rms this puts THR1 near 28 mV (code
112) and THR2 near 42 mV (code 168). `enc` prints `thr1_margin_sigma` with both budgets, from
the threshold voltage at that corner's supply, since the thresholds scale with VDD.

Figures above are hand estimates for the plan. The benches named give the figures that count.
