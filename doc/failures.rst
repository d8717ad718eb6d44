Design failures
===============

Each entry is a failure met while building the channel, with its cause and the fix that was
taken. Every figure is from a schematic simulation, at tt unless a corner is named.
Where an entry names a bench (``loop``, ``hit``, ``dnl`` and so on), the figure comes from
``signoff sim`` of that bench. The other figures come from scratch ngspice decks of the block
alone (the OTA in unity feedback, the CSA and shaper in the two-hit sequence), which are not
kept in the project. The entries on the drawn OTA come from its DRC and LVS checks
(``signoff run signoff/ota.toml --only drc`` and ``signoff extract signoff/ota.toml ota``).

OTA locked with its outputs at vdd
----------------------------------

With the feedback switch closed the OTA's inputs and outputs share one common mode, and the
reset loop has a second stable state with both at vdd and the input pair off. The operating
point of every first bench landed there at tt and ff_hot. Bleeders of 25 uA into the first-stage
drains did not help, because the degenerated CMFB never turns the loads fully off.

Fix: the CSA pulls both inputs to ``vcm_rst`` whenever ``nul`` is high and ``fb`` is open, and
the sequencer holds that null pattern while ``rst_n`` is low, so the supply ramp never sees the
OTA in unity feedback. The bleeders were removed. The AC and noise benches find their operating
point by source stepping (``gminsteps=0``), which follows the power-up path, because gmin
stepping ends in the locked state.

Input pull dragged vcm_rst upwards
----------------------------------

The first pull acted on ``nul`` alone, so with ``fb`` also closed it tied the OTA outputs to the
CMFB reference. The CMFB's own offset then pushed ``vcm_rst`` up by 0.2 V within 50 ns, and the
OTA locked. Fix: the pull is gated by a kit NOR of ``fb`` and the inverted ``nul``.

Reset common mode did not settle within the reset
-------------------------------------------------

With the reset compensation in, the common-mode loop crossed over at 7 MHz, and the CSA inputs
were left at 0.52 V instead of near 0.3 V after the ten reset cycles. Fix: ``cc`` also shunts the
CMFB degeneration with 2 kOhm, which lifts the reset common-mode crossover to 16 MHz at 88 deg.

Reset compensation dumped charge into vcm_amp
---------------------------------------------

While switched out, the free plates of the 5 pF reset capacitors were held at the OTA's ``vcm``
input. At each release they moved by about 0.1 V, and ``vcm_amp`` sagged by 90 mV and took
100 ns to recover. Fix: each free plate is parked at its own output through 200 kOhm.

CMFB tail starved when amplifying at ss_cold
--------------------------------------------

Sense and reference were divided to 0.65 of the output level. At ss_cold the amplifying
reference put the CMFB pair's gates at 0.32 V and left its tail in triode. Fix: both are halved,
and the pair is 36/0.5 so it needs less gate drive.

Common-mode loop gain measured wrongly
--------------------------------------

Injecting at the CMFB reference and taking T as sense over error gave a low-frequency loop gain
of 2. The separate tails of the degenerated CMFB pair follow the common mode of both gates, so
the error amplifier is not differential there. Fix: the benches inject a current into the sense
node and take the loop gain as the return of the resistive sense (one half) over that node.

CSA gain short of the plan
--------------------------

The first OTA had 60 dB of DC gain at tt against the 66 dB that the plan asks at ff_hot, so the
CSA kept only 60% of the charge on Cf with the 20 pF detector, and a 4 fC hit settled below the
160-code threshold. Lengthening the input pair and the second stage to 1 um gave 63 dB open loop.
The second threshold was lowered to code 128 (32 mV), which the 4 fC hit crosses in 24 ns at
tt. At ff_hot (55 dB in the loop bench, thresholds 10% higher with VDD) the 4 fC hit then
needed 64 ns and was lost, so the second threshold went down again to code 96 (24 mV). The gain
itself is still short, see the pending list.

TimeDIFF of the smallest charge close to the timeout
----------------------------------------------------

With the second threshold at code 160 the 4 fC edge crossed it only after 95 ns, beyond the
80 ns timeout. Same fix as above.

Level shift current flowing in R1 and R2
----------------------------------------

A sink at each shaper OTA gate draws its current through R1 and R2 as well, which moves the
summing node by 0.24 V and the gate to 0.05 V. Fix: a matching PMOS source feeds each summing
node, so the 10 uA only crosses the 28 kOhm shift resistor.

Startup ratio taken against a dead operating point
--------------------------------------------------

An ``op`` of the whole channel found the bias reference in its zero-current state
(70 pA), and a standalone ``op`` also stopped the sequencer's cosimulation. Fix: a second bias
cell on a steady supply gives the operating-point current from the transient's first point.
The measurement refuses the ratio when that current is more than 30% from 10 uA.

Channel locked after the supply ramp
------------------------------------

With every switch closed while ``rst_n`` was low, the OTA went into its locked state during
the 1 us ramp, and the 4 fC hit after it was not seen. Fix: the null pattern while in reset, see
the first entry.

Threshold DAC bench too slow
----------------------------

An ``op`` for every code, with ``abstol=1e-16``, fell back to transient operating points and took
250 s a corner. Fix: one DC sweep in which each bit ramps between codes, and ``reltol=1e-6``,
46 to 78 s.

Bias start-up latch never fired
-------------------------------

The latch node was charged through the PMOS that watches the core while the supply ramped, so
the core only started through leakage. Fix: 150 fF on the latch node holds it in the kick state
during the ramp.

Comparator too slow in its first cut
------------------------------------

A mirror stage straight into an inverter gave 4.4 ns at 5 mV overdrive and 1.2 mV of systematic
offset. Fix: a second preamplifier and a balanced push-pull gain stage, 2.1 to 2.3 ns.

Comparator coupling ratio low
-----------------------------

Miller capacitance on the input pair's overlap held the coupling ratio at 0.85. Fix: 7 fF
neutralising capacitors across the pair, 0.88 to 0.91.

Reset common mode ran away at ss_cold
-------------------------------------

With ``vcm_rst`` at 0.25 VDD the CSA inputs settled near 0.43 V after the first reset at
ss_cold and rose with every reset, until the OTA locked with its outputs near vdd. Near 0.4 V
the tail current source enters triode, and the input pair's common-mode path then outweighs
the CMFB. Fix: ``vcm_rst`` at 0.2 VDD, which kept the inputs between 0.27 and 0.33 V at
ss_cold over three resets in a scratch run of the two-hit bench.

Operating point of the transient benches failed at ss_cold
----------------------------------------------------------

The first operating point of the whole channel, with the sequencer's outputs still undefined,
did not converge at ss_cold. Fix: every transient bench ramps its supply from zero in 200 ns and
releases ``rst_n`` at 250 ns, so each run follows the power-up path.

Cosimulation stopped by a time reversal
---------------------------------------

At ss_cold some runs stopped with "time reversal in Icarus Shim VPI". Each came a few ps after
a clock edge, when the sequencer's outputs had switched the channel 10 ps after the input event
and the analog solver then rejected a step back across that event. Fix: the cosimulation's
output delay is 0.5 ns.

Reset loop margin short
-----------------------

With a 260 ohm nulling resistor the reset loop had 40 deg at tt. The nulling resistor is now
1 kOhm, whose left-half-plane zero gives 50 deg at tt and 52 deg at ss_cold.

Amplifying common-mode loop margin short
----------------------------------------

With 10 kOhm of CMFB degeneration the amplifying common-mode loop crossed at 68 MHz with 53 deg
at tt and 48 deg at ss_cold. With 15 kOhm it crosses near 50 MHz with 64 deg. The price is a
larger static error of the output common mode (0.40 V instead of 0.55 V at tt).

First hit lost after power-up under mismatch
--------------------------------------------

With ``rst_n`` released 50 ns after the supply ramp, 5 of 10 mismatch samples at tt lost the
4 fC hit: a comparator tripped before the hit, or the shaper output drifted away from the
threshold by 20 to 40 mV within 200 ns of ``ready``. Switch leakage onto Cf was suspected first,
and the feedback, null and pull switches were lengthened to 0.3 and 0.5 um, which changed
nothing. The cause was the bias reference, whose current was still settling 400 ns after the
ramp, so every offset in the chain moved after the comparators had stored the baseline. Fix in
the benches: ``rst_n`` is released 600 ns after the ramp, and 9 of 10 samples then count both
hits at tt. The reference was later redesigned to settle within 60 ns (see below), and the
benches now release ``rst_n`` 100 ns after the ramp.

Bias current followed temperature
---------------------------------

The first reference set its current as the PTAT difference of two Vgs over rppd, whose
temperature coefficient is only 170 ppm/K. With the resistor corners added it ran 24% low at
ss_cold and 44% high at ff_hot. Fix: the core runs in weak inversion over 8.1 kOhm of rsil,
whose +3100 ppm/K nearly cancels the rise of UT. What is left is mostly the sheet spread of rsil
(6.0 to 8.0 Ohm/sq), and the outputs stay between 8.5 and 11.5 uA at the corners and crossings.

Bias reference slow to settle after start-up
--------------------------------------------

With 4 um long mirrors the PMOS gate node carried about 300 square microns of gate at 2.5 uA
per branch, and the current settled 900 ns after the end of a 200 ns ramp at tt (1.06 us at
ss_cold). Fix: 1 um long mirrors at 5 uA per branch, with two units per 10 uA output. The
current now settles within 57 ns of the ramp's end at every corner and crossing, and within
66 ns under mismatch.

Bias current followed the supply
--------------------------------

In the first rsil core the drain of the degenerated NMOS sat one PMOS Vgs below vdd, and its
DIBL raised the current by 12% from 1.08 to 1.32 V at tt. Fix: a cascode pair holds that drain
at the level of the diode's drain, and the current now moves by 3 to 5% over the supply range.

Bias settling judged against the other cell
-------------------------------------------

The ``bias`` bench compared the cell on the 1 us ramp with the operating point of the cell on
the 200 ns ramp. Under mismatch the two cells draw differently, so ``settle_slow_ns`` found no
settling in 8 of 10 samples at tt. Fix: each cell is judged against its own operating point.

Reset capacitor larger than one MIM may be
------------------------------------------

Each 12 pF reset capacitor was one cap_cmim of 89.4 by 89.4 um, but a single MIM may cover at
most 5625 um2 (MIM.g), and the kit's PCell stops at 8 pF. Fix: each is two halves of 89.4 by
44.7 um in parallel, the same total area, and ``spice/ota.spice`` names both halves.

Wire-load estimates refused by LVS
----------------------------------

The ``xw*`` cparasitic lines in ``ota`` are ideal capacitors, which the LVS check refuses in a
schematic. A wrapper cannot hold them, because five of the seven sit on inner nodes (x1, x2,
tail, f1, f2). They were taken out of ``ota``, so the channel's schematic benches run without
these 160 fF until the channel configuration simulates the extraction.

PMOS wells floating in the first extraction
-------------------------------------------

The tie helper put pSD on the ties of the PMOS rows, so Magic read them as P+ diffusion and the
well of the PMOS rows was a net of its own, with 26 PMOS bodies on it. Fix: ties of PMOS rows
are N+ and only the substrate ties of NMOS rows get pSD.

PMOS sources left off vdd
-------------------------

The vdd trunks at 24 um either side only reached the ties, and the source straps of the tail and
load rows end inside that, so seven PMOS sources had no supply. Fix: two more vdd trunks at
3.5 um either side cross the tail, load and second-stage rows.

Open straps of the cascode gate and the output stage ground
-----------------------------------------------------------

The vbnc trunk did not stretch the gate strap of the NMOS cascode row, whose name was misspelt
in its list, so six cascode gates were open. The ground straps over the NMOS output stage reached
no trunk either. Fix: the row is named exactly, and two vss trunks at 12 um either side cross the
output stage.

CMFB degeneration shorted to the shunt switch
---------------------------------------------

The dg strap of the tail row, stretched to its trunk, ran over the sa end of the degeneration
resistor rdeg at the same height, which shorted sa to dg and so bypassed the 3 kOhm. Fix: rdeg
and rdeg2 were moved up by 1 um, clear of the row's straps.

Reset capacitor halves bridged on TopMetal1
-------------------------------------------

A TopMetal1 bridge across the 0.6 um between the two halves joined their top plates, but
TopMetal1 must keep 0.6 um from a MIM that it does not cover (MIM.e), and the halves' own plates
were 0.54 um apart (TM1.b). Fix: the halves are 2 um apart, each top plate has its own TopVia1
pad at the inner edge, and a Metal4 riser joins the two pads.

TopMetal1 of the smallest MIM too narrow
----------------------------------------

The PCell draws a 0.9 um TopMetal1 plate on the 1.5 um cap_cmim of the CMFB reference, under the
1.64 um minimum (TM1.a). Fix: its TopMetal1 tab covers the whole plate.

Inverter tie merged with the row tie
------------------------------------

The kit inverter of cc was placed with its substrate rail on the tie of the output row, where
their contacts touched and formed bars (CntB.a, CntB.b). Fix: the row's ties leave a 3 um gap at
the centre, the inverter's rail sits in it, and a Metal2 bar joins the three pieces.

Rule slips of the first DRC run
-------------------------------

NMOS rows stacked 0.6 um apart left 0.24 um between the pSD of their ties (pSD.b), so rows are
now 1 um apart. After the move above, the top straps of rdeg and rdeg2 lay 50 nm apart and their
Via2 cuts overlapped (V2.a), so rdeg2 went up by another 0.95 um.

Folded OTA short of its gain budget
-----------------------------------

The plan counted on 58 dB from the folded first stage, but a 925 uA sink of 1 um has only about
2.5 kOhm of output resistance and the NMOS cascode of 0.5 um an intrinsic gain near 17, so the
first draft reached 77 dB at tt and 73.6 dB at ff, 85 C, 1.08 V. Fix: the pair runs at 0.4 mA in
weak inversion (1080/0.5 um, so gm stays near 8 mS), the sinks carry 0.6 mA at 2 um, the NMOS
cascodes are 1 um long. ``loop`` gives 86.8 to 87.4 dB over the corners.

Output common mode off by 150 mV
--------------------------------

With the CMFB on the folding sinks and PMOS folding sources from vbp, the output common mode
sat 150 mV off its reference, and after a cascode on the NMOS reference branch 180 mV off the
other way. The x node's common mode follows any current imbalance at x through the whole
first-stage resistance, so the static error is the imbalance over the CMFB transconductance,
which the shared Miller capacitor keeps small. Fix: the folding sources became a common-mode
diode (two halves a side, gated by x1 and x2), which defines the common mode of x locally. The
output common mode is now within 50 mV of ``vcm_amp`` at every corner (``loop``).

AC operating point in the second stable state
---------------------------------------------

The folded OTA's reset loop fell into its second stable state (inputs and outputs near vdd) in
every bench operating point: source stepping failed, and the transient fallback went there too.
A 1 GOhm hold let the feedback switch's off-state leakage lift the inputs by 0.37 V, and an
ideal source that followed the outputs held the latched state against any clamp. Fix: the
inputs are held through 1 GH and 100 kOhm from ``vcm_rst`` plus half the output difference, and
soft clamps above 0.5 V take the second state away. The benches converge with no fallback.

Transient from a bench inductor started with a kick
---------------------------------------------------

A transient in the loop bench started with an input jump of 180 mV within attoseconds and a
drift of the outputs, because ngspice does not carry the inductor currents of the operating
point into the transient here. Fix: the charge-kept step response runs in its own bench
(``step``) with a real reset sequence and no bench inductor.

Feedback switch leakage
-----------------------

A single 40/0.3 um feedback switch leaked about 0.4 nA at tt from the output (0.55 V) into the
input (0.22 V), and several nA at ff_hot. Its mismatch ramps Cf. Fix: each feedback switch is a
T of two NMOS halves with the middle held at ``vcm_rst`` while it is open, so the inner half
sees almost no drain-source voltage.

Reset compensation switch off at ss_cold
----------------------------------------

The first plate of the reset capacitor was cut by a transmission gate on x, which sits one PMOS
gate-source voltage under vdd. At ss_cold both halves of that gate were off (x at 0.57 V under
1.08 V), and the reset margin fell to 28 deg whatever the nulling resistor. Fix: a 400 um PMOS
alone, with the nulling resistor swept against its resistance at every corner. A capacitor from
the outputs to the folding nodes, switched by NMOS, was also tried and gave 26 to 45 deg at
ff_hot and tt with 20 pF.

Reset left a residual that grew with the charge
-----------------------------------------------

At ss_cold a 40 fC hit left 36 mV at the CSA output after the next reset, and a 4 fC hit 3.8 mV.
The nulling resistor and the 14 pF reset capacitor left a slow closed-loop pole near their
zero, so the input difference was still settling with a 13 ns time constant when the feedback
switch opened, and the noise gain of about 290 multiplied what was left. A stronger null switch
made it worse (62 mV). Fix: 12 pF and 455 ohm, and a settle phase of 10 cycles. The residual is
1.4 mV for 40 fC at ss_cold.

CMFB moved to the second stage, and back
----------------------------------------

To keep the first stage free of the common-mode current step between reset and amplifying, the
CMFB was moved to part of the second-stage NMOS loads. Its loop gain at DC came to 0.6, because
the output node is a low-impedance node, and the output common mode sat 140 mV low. The CMFB
went back to the folding sinks, with sinks of 64/1 um for matching and a release phase of 8
cycles, so the offset step it causes settles before the clamps open.

Shaper reset stepped the shaper output
--------------------------------------

``shr`` shorted C2 and R2 until release, which changes the shaper's DC gain for its own offset
from 2.5 to 1. Over 10 mismatch samples the shaper output moved by up to 15 mV after the clamps
opened, and in one sample it tripped a comparator with no hit. Fix: ``shr`` opens at the end of
the feedback phase, 95 ns before the clamps.

Quarter-size common-mode diode
------------------------------

A review showed that the mismatch of the split folding sources is a differential conductance
on x. A fixed folding source with a common-mode diode of a quarter of the current cut that by
four, but the common-mode loop margin fell to 30 deg and the output common mode moved 100 to
200 mV, so it was dropped. Over 20 mismatch seeds of ``loop`` at tt (a scratch run of the bench
under the kit's mismatch models) the full-size diode kept the gain between 82.4 and 104.8 dB and
the charge kept above 96.9%.

Device headroom unreadable on the extraction
--------------------------------------------

The loop bench read each device's drain-source and saturation voltage, but the extracted OTA
has renumbered fingers, so every channel run with the drawn core failed. Fix: the device
headroom moved to the ``headroom`` bench, which runs on the schematic (``make headroom`` and
``make crossings``), and ``loop`` prints node levels only.

Shaper loop bench converged only through the transient fallback
---------------------------------------------------------------

With both comparators armed, their inner inputs had no DC path in ``shloop``, and every
operating point of the bench fell back to the transient op. Fix: 1 GOhm from each inner input
to its clamp level, as in the ``enc`` bench.

Shaper loop bench loaded the bias reference
-------------------------------------------

In ``shloop`` the CSA outputs were voltage sources on the bias cell's ``vcm_amp``, so R1 took
its current from that reference. In a reset state with both outputs near vdd this lifted
``vcm_amp`` and ``vcm_sh`` by 0.2 V. Fix: the CSA outputs are buffered copies of ``vcm_amp``.

Shaper output noise set by the preamplifier
-------------------------------------------

The ``enc`` bench gave 5.16 mV rms at the shaper output at tt. A device breakdown of the same
run put about 95% of the noise power in the CSA and the detector resistors, and 1.04 mV rms in
the shaper, most of it the flicker noise of the 2.5 um2 level-shift sources. A noiseless shaper
would still leave about 5.05 mV, so a total under 4 mV cannot come from the shaper. The
follower shaper below halved the shaper's own noise (0.56 mV, 5.13 mV in all), but it was
dropped, so the shaper keeps its first-cut level shift and its 1.04 mV.

Shaper offset from the level-shift currents
-------------------------------------------

The 10 uA source and sink of each side are single 2.5/1 um devices, and their mismatch through
the 28 kOhm shift and through R2 gives an output offset of 55 mV sigma in the shaping state (10
samples of ``shloop`` at tt, a scratch run under the kit's mismatch models). The comparators'
coupling capacitors store it at every clamp, so no row sees it directly, but it takes part of
the shaper's output swing. A follower shaper (the next four entries) cut it to 2.0 mV sigma and
was dropped; the offset is open.

Follower shaper: level shift and loads
--------------------------------------

An NMOS source follower per side set the shift, so only its threshold mismatch counted, with a
6 kOhm rppd load that drew no current from the summing node. The 24/0.5 um CMFB loads of the
shaper OTA, in moderate inversion, then left 4.7 mV sigma at the output, so the loads became
long devices in strong inversion, split into a fixed part (50 uA, 10 um long) and a smaller
part set by the CMFB (22 uA, 6 um long), with a 120/1 um input pair. The output offset came to
2.0 mV sigma over 10 samples at each corner and 1.6 mV over 40 samples at tt, against 1.5 mV
expected from the sensitivities.

Follower shaper: second stable state in reset
---------------------------------------------

With shr closed the summing node sits at the output, and a state with both outputs near vdd,
the gates above the input pair's range and the pair cut off is stable. The first cut has it
too, and although a supply ramp from zero does not reach it, one of the 10 mismatch samples of
``shloop`` at tt landed there, as did the operating point with the follower shift at tt and
ff_hot. Bleeders into the first-stage outputs and a third input device on the tail did not
break it at every corner, because the CMFB could not turn the loads off far enough. A PMOS
diode on each follower drain, holding the gate about 0.1 V under the level where the pair cuts
off, made outputs pushed to vdd return to the normal state in the block bench. Its first cut
was one 80 um finger, whose threshold in the kit's lv PMOS model (0.59 V, against 0.35 V for
10 um fingers) put the followers in triode, so it was drawn in 10 um fingers.

Follower shaper: reset margin and operating points
--------------------------------------------------

The reset loop crossed near 120 MHz with 40 deg at tt and 34 deg at ff_hot, because the
followers' output pole and the shr switch resistance sat near that crossover. Cc of 1 pF with
1.5 kOhm, a 120 um2 input pair and 50 uA in each follower gave the margin back, at a shaping
crossover of 28 to 34 MHz and an edge about 1.8 ns later. In ``enc`` at ff_hot four of five
operating points then needed the transient fallback; the first cut does the same when its CMFB
degeneration is changed by 4%, so the default 100 DC iterations are marginal there. ``enc`` and
``shloop`` set ``itl1`` to 1000, which is kept and leaves the first cut's figures unchanged.

Follower shaper latched at power-up in the channel
--------------------------------------------------

In the channel's ``hit`` bench at tt the follower shaper came out of the supply ramp with both
first-stage outputs pulled to vdd and both shaper outputs near 0 V, and the CMFB had no
authority to pull them back. The first reset stored that state in the comparators, so ``q2``
rose before ``q1`` and the first hit was lost; the full sign-off run failed ``function_typical``,
``timediff_low``, ``timediff_high`` and ``ready``. The block bench had shown recovery only from
outputs pushed to vdd, not from a ramp with the CSA and clamps around it. Fix: the first-cut
shaper was put back, which counts both hits (TimeDIFF 6.44 and 0.80 ns at tt, release step
0.69 mV). A follower shaper needs a start-up path that the channel's own ramp exercises.

Channel benches over the CI budget
----------------------------------

With the extracted OTA in the channel, a full ``signoff run signoff/aquaslope.toml`` took 29
minutes on 8 cores and about 200 CPU minutes of simulation, against 30 minutes and 150 CPU
minutes for the whole CI. The extraction gives the OTA 469 devices, one a finger, against 70 in
its schematic, so a two-hit ``hit`` run at tt took 312 s against 213 s with the schematic OTA.
Half of the time went elsewhere: the sequencer's clock was a 100 ps analog pulse read by the
input bridge, and its four corners a period were breakpoints, after each of which the solver
restarted from 8 ps steps. Fix: the clock is a digital oscillator (``d_osc``) with its edges
where the bridge used to see them, since it drives only the cosimulated logic. The same ``hit``
run takes 152 s, with TimeDIFF within 3 ps and the release step within 1 uV of the pulse clock.
The channel benches' step limit went from 0.2 to 0.3 ns, which moves the 4 fC TimeDIFF by 6 ps
against a 0.1 ns limit at tt (6.4299 against 6.4355 ns; 0.2 ns gives 6.4334) and saves 16%. Two
cheaper ways were tried and dropped: a 0.5 ns step limit moved the 4 fC TimeDIFF by 4 ps with
the pulse clock and by 14 ps with the digital one, and a 1 ns limit by 1 ns; a reltol of 1e-3
saved 13% and would leave the millivolt release and baseline figures less resolved. The ``dnl``
sweep takes 8 points a code instead of 16, with the same figures to 7 digits in two samples, and
36% less time. The six-hit benches still took 302 to 326 s each under the load of a full run,
and tdlow at ss_cold 331 s alone, over the 5 CPU-minute budget. Their hits now come 240 to 210
ns apart, about 30 ns after ready rises at ss_cold (162 ns after q2), and the runs end at 1.79
instead of 1.95 us; each TimeDIFF moved by 2 ps at most. A Gray-code order of the dnl sweep,
with one bit moving at a time over 4 points a code, was tried to cut that bench further and
needed gmin stepping at more than five times as many points at tt, so it was dropped.

Release step over mismatch
--------------------------

With a release of 8 cycles the largest shaper move after a clamp release was 0.33 to 3.23 mV
over the 10 mismatch samples of ``hit`` at tt (rms 1.6 mV, so about 4.9 mV at 3 sigma, against
the 3 mV design target), and 0.56 to 0.85 mV at the three corners. The waves of the worst sample
(3) show where it comes from. The CSA output is flat to 0.1 mV through settle and open, then
steps by about 8 mV when the reset compensation is switched out at the start of release (the
kick of the compensation switch and the CMFB current step), and has settled to 0.5 mV within
20 ns. The shaper passes that step on with a slow tail (about 23 ns, slower than its 15 ns
pole), so 3 mV of it is still to come when the clamps open 40 ns later, and it is the same after
every reset. The shaper's own offset step when ``shr`` opens, 86 mV in that sample, comes 95 ns
before the clamps: opening ``shr`` 20 ns earlier moved the worst sample by only 0.07 mV (3.16
mV, a scratch run of the 10 samples), so it was left as it was. Fix: release of 11 cycles, 15 ns
longer. With 10 cycles the 10 samples gave 0.19 to 1.98 mV (rms 1.0 mV). ``ready`` rises 15 ns
later, about 178 ns after a 100 fC hit.

DNL sweep fell back to the transient operating point at ss
----------------------------------------------------------

At ss_cold under mismatch, and at ss 0 C 1.32 V without it, one point of the ``dnl`` sweep in
some runs failed gmin and source stepping and converged only through the transient fallback: 4
of 14 samples with 8 points a code, and 3 of the same 14 seeds with the 16 points a code of the
earlier sweep, in different samples. The worst DNL of each sample came out the same to six
digits in both sweeps, so the fallback found the same solution, but such a run gives no figure.
At tt, where CI judges the row, none of the 30 samples falls back. Not fixed yet: a sweep that
steps the code bits in a transient, where no point needs an operating point of its own, is the
next thing to try.

Model short of the transistors by 6%
------------------------------------

The first model took the CSA's closed loop from a two-pole fit of the OTA's gain and the ideal
feedback factor C_f / (C_f + C_det + C_in). At tt (``signoff sim`` of the model bench, OTA
extracted) it gave 1.694 ns at 20 fC in the high range
against 1.807 ns on transistors (6.3%), with calibration errors of 3.7% (low) and 6.0% (high).
Two causes were found. The fitted loop peaked by 20% near 25 MHz where the CSA itself does not,
because the OTA's input capacitance doubles there and its second stage is not a plain pole. And
the transistor hit was the first after power-up, whose comparator 1 had stored THR1 about 1 mV
high (next entry). With the shaper waveform of that run played into the comparator bench, both
comparators tripped within 10 ps of each other's delay, so the comparators were not the cause.

Fix: the closed-loop rise is fitted to the CSA's own response per detector current (two
coefficients up to 100 MHz), the finite-gain charge gain stays the equation of A0, C_in and C_f,
and the transistor hit is the second one, after an ordinary reset. The model then gave 1.969 ns
against 1.964 ns (0.26%). A weighted fit refined for the worst recovered charge brought the
calibration errors below 1.1% at every corner (Channel model and calibration, Calibration).

THR1 stored high after power-up
-------------------------------

In the first 20 fC hit after power-up, comparator 1 tripped 0.19 ns later than the same
comparator fed the same shaper waveform in the comparator bench. The DAC tap THR1 stood 1.1 mV
above its operating point at the clamp release. While the clamps are closed, each comparator's
coupling capacitor connects the shaper output to its tap, and the shaper's common mode moves
through the reset, so charge is pumped into the taps. THR1 at code 134 comes from the middle of
a fine string (about 8 kOhm) and needs about 100 ns to recover, while THR2 at code 176 sits on a
coarse tap. After the power-up reset the tap is still recovering when the clamps open, and the
first hit's TimeDIFF at 20 fC (high range) is 1.807 ns against 1.964 ns for later hits.

Not fixed in the circuit. The first hit after power-up or after a load should not be used for
calibration, and the datasheet says so. A lower-impedance tap (a buffer, or a decoupling
capacitor sized against the pumped charge) would remove it.

Model block runs too slow or without an operating point
--------------------------------------------------------

The first comparator deck held the whole DAC and ramped at a 20 ps step over 536 ns, which took
224 CPU seconds. The DAC now has its own operating-point deck, and the comparators see its taps
through 10 kOhm and 3.5 kOhm sources, at a 50 ps step over 290 ns (7 s). The first CSA deck ran
the feedback-capacitance probe (a second copy of the network) in the same sweeps. At ff_hot every
operating point then fell back to ngspice's transient solution, which the model refuses. The
probe has its own deck now, and no model deck falls back at any of the three corners.

Planted model fault not counted as caught
-----------------------------------------

The first planted circuit fault for the model swapped the polarity of the high-range switches
in the CSA network. At tt and ss_cold it moved ``cal_error_low_pct`` to 100%, but at ff_hot the
faulty CSA deck found its operating point only through ngspice's transient fallback, which the
model refuses, so the bench stopped and sign-off counted an error, not a caught fault (CI run on
commit 8d25cea). The planted fault is now a one-net slip in the second tap selector's decoder,
which leaves every deck's operating point alone and moves the DAC taps. The model also gives a
figure, never a stop, when no charge gives a TimeDIFF: 100% recovered-charge error, or a
``td_error_pct`` of 100% when the transistor run has no valid hit.

CI over its CPU budget
----------------------

With the model, its planted fault and the flow added, ``.ci/run`` on a clean clone of commit
664febc took 148.5 CPU minutes (22.4 minutes on 8 cores), against the 150 allowed and with no
room for a slower machine. The 30-sample ``dnl`` run was the largest part, at 77 s a sample,
because it swept all 256 codes at 8 points a code. The sweep now steps only the segment bits (16
segments at 8 points) with the fine bits at zero, and reads the 16 codes of each segment at the
fine-string nodes, where the tap that a code selects stands at DC because the tap tree carries
no current. On mismatch samples 1 to 3 at tt the taps read this way are within 2.0 uV (0.008 LSB)
of the full sweep's ``thr1`` and ``thr2`` in the CI run, and the worst DNL moved from 0.0706,
0.0776 and 0.0694 LSB to 0.0726, 0.0800 and 0.0714 LSB. A run takes 18 s at tt. The difference
is the tap tree's leakage with the fine bits in another state, and it is left in the figure.

Release step with a detector unlike its dummy
---------------------------------------------

With the detector at 15 or 25 pF against the 20 pF dummy, the first 4 fC hit of ``hit`` gave
5.14 and 12.82 ns against 6.86 ns matched, and ``release_step_mv`` was 7.9 and 7.3 mV at tt
(``signoff sim`` of ``hit`` with ``--at cdet=15p,25p`` on commit c0dd24a, OTA extracted). Scratch
decks that saved the input nodes showed the cause. When ``fb`` opens, the output common mode
rises by about 0.21 V at tt (0.18 V at ss_cold, 0.25 V at ff_hot), only 0.72 of the CMFB
reference step, because the CMFB loop gain is low. Each Cf carries that rise onto its input as
about +17 fC of common-mode charge, and the inner feedback switch's channel charge puts about
-17 fC there at the edge. The two nearly cancel in their final value at tt in the low range
(0.3 fC), but not in time, and with unequal input capacitances the differential loop turns each
into a difference of about 50 mV at the CSA that is still moving when the clamps open. Two
attempts to cancel the charge on the inputs were made, each run at tt with the detector at 15
and 25 pF (``hit``, OTA extracted).

Attempt 1: a copy of each Cf (80 fF, and 120 fF in the high range) from each input to a node
that steps from ``vcm_amp`` to ``vcm_rst`` when ``fb`` opens. It took away more than the output's
common mode put on, because that rises by only 0.72 of the reference step, and the switch
charge was left. The CSA settled 70 mV off at 15 pF and ``release_step_mv`` was 13.6 and 13.8 mV.

Attempt 2: a dummy of the inner switch's full width driven by ``fbb`` (a dummy of half the width
left about 8 fC a side), and copies of 0.72 Cf whose step passes a 10 ns RC, near the rise of the
output common mode. After the power-up reset the shaper then moved only 1.4 to 2.0 mV in the
40 ns after the clamps opened, but the reset after a hit left a drift of about 15 mV over the
next 100 ns. ``release_step_mv`` was 15.7 and 14.5 mV at tt, 16.0 and 14.2 mV at ss_cold and 12.3
and 12.1 mV at ff_hot (15 and 25 pF). The first 4 fC hit moved less (5.83 and 7.87 ns against
6.86 ns), but the release budget was missed by more than before, so the change was not kept.

Neither attempt removes the cause, the output's common-mode step itself, which needs one output
common mode in both states. With this OTA that means a reset path that shifts the level between
the outputs and the inputs without a resistor or a follower in the reset loop, or a second output
stage for the reset, and so a redrawn core. The item stays open.
