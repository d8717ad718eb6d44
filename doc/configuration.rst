Configuration register and serial interface
===========================================

The channel's settings sit in one 59-bit register in the logic. A host shifts a new word in on
three pins (``sclk``, ``sdata``, ``load``) and the channel takes it over as a whole, after which
the sequencer runs a fresh reset so that the new thresholds and range are stored before the
next hit. The register drives the two 8-bit threshold codes and the range pin of the analog
channel directly, and gives the sequencer its valid window, the length of each reset phase,
the dead time after a measurement and the test-pulse enable. The refresh interval (3200 cycles)
and the synchroniser depth (2 stages) stay RTL parameters.

Register
--------

Bits are shifted MSB first, so the first bit sent ends in bit 58.

======  ==========  =====  =====================================================
Bits    Field       Reset  Meaning
======  ==========  =====  =====================================================
58:51   code1       134    THR1 code of the threshold DAC
50:43   code2       176    THR2 code
42      rng         0      range: 0 for 4 to 40 fC (80 fF), 1 for 10 to 100 fC (200 fF)
41:37   timeout     4      valid window, in clock cycles of the measurement
36:33   compensate  2      reset phase lengths in clock cycles, in the order they run
32:29   null        1
28:25   feedback    4
24:21   settle      10
20:17   open        1
16:13   release     11
12:9    arm         1
8:1     dead        0      dead time after a measurement, in steps of 8 cycles (40 ns)
0       tp          0      test pulses enabled
======  ==========  =====  =====================================================

The reset word is 0x435808429436200. A length or a timeout of 0 acts as 1, so no phase can be
skipped, while a dead time of 0 leaves the dead phase out. A word whose code2 is not above its
code1 is refused (neither taken nor followed by a restart), because q2 would then trip first
and ``valid`` would flag a hit without a TimeDIFF pulse. With the reset values the reset takes
30 cycles (150 ns at 200 MHz) and the channel is ready 178 ns after a 100 fC hit. Longer phases
can be loaded, for example a longer release when the release step matters more than the time to
ready. Shorter ones give up the settling that the reset values were chosen for (see the channel
architecture, Reset timing), and no bench covers them.

Valid window
------------

A hit is flagged ``valid`` only if q2 follows q1 within the window. Both comparator outputs pass
two synchroniser flops. The measurement starts on the clock edge after synchronised q1 is seen,
and once ``timeout`` cycles have passed it ends on the next edge, where ``valid`` is set if
synchronised q2 is already high. Counted in edges, q2 must be sampled by its first flop no more
than ``timeout`` edges after q1 was sampled by its own. With a window of N cycles of 5 ns and a
q1 that arrives a time phi after a clock edge, a hit is valid when

    TimeDIFF <= (N + 1) x 5 ns - phi

so every TimeDIFF up to N x 5 ns passes whatever the phase, and none from (N + 1) x 5 ns does. A
first flop that resolves an input close to an edge one cycle late (or early) moves each bound by
one cycle. For the reset value of 4 this gives:

==============================  ===============  ================================
Bound                           Clean sampling   One synchroniser cycle lost
==============================  ===============  ================================
valid at every phase up to      20 ns            15 ns
never valid from                25 ns            30 ns
==============================  ===============  ================================

The longest TimeDIFF of the channel is 11.8 ns, at 4 fC in the low range at ff, 85 C, 1.32 V
with wcs passives (Crossing-corner runs, commit b0c579c, OTA extracted). A window of 3 passes it
only when both synchronisers sample cleanly (15 ns, against 10 ns with a lost cycle), so 4 is the
smallest window that passes it at every phase, with 3.2 ns to spare. A slow edge that takes
30 ns or more from THR1 to THR2 never gives a valid hit. The logic testbench checks the rule
with hits of 11.8 ns and 19.9 ns (always valid) and 25.1 ns (never valid) at ten phases across
the cycle, and on both sides of the bound with q1 0.3 ns after an edge (24.4 and 25.0 ns) and
0.3 ns before one (20.0 and 20.6 ns).

Note that between the two bounds the ``timediff`` pulse can be whole while ``valid`` stays low,
when q2 comes in the two synchroniser cycles before the timeout drops ``ready``. ``valid`` is
the flag to go by.

Dead time
---------

A nonzero ``dead`` keeps the channel blind for a set time after each hit, for example to mask
the later clusters of the same track. It adds a dead phase to the reset that follows a
measurement (ended by q2 or by the timeout) or a lone q2 in armed. The phase sits between
feedback and settle, lasts ``dead`` x 8 cycles (up to 2040 cycles, 10.2 us) and has the
switches of settle, so the CSA stays in unity feedback with the reset compensation in and the
comparators clamped and cleared. ``ready`` stays low through it. With ``dead`` at 5, for
example, the channel is ready 200 ns later, 378 ns after a 100 fC hit.

A refresh, a restart and the reset after ``rst_n`` never run the dead phase, and a load during
it starts a fresh reset without it. With ``dead`` at 0 the phase is left out and every phase
count is as in the table of Reset timing.

Test pulses
-----------

With ``tp`` set, a rising edge on the ``tp`` pin requests a test pulse, and the ``strobe``
output gives its edges to a charge-injection circuit (not part of the channel yet). The pin is asynchronous and passes two synchroniser
flops, and ``strobe`` (a flop output) rises two clock edges after the first flop has sampled
the request. It rises only if the channel is armed and stays armed at that edge with no hit in
flight, that is with q1 and q2 low both before and after their synchronisers. A request at any
other time is dropped and not remembered, for example while measuring, during a reset, at the
edge where a refresh or a restart begins, with a comparator already tripped, or with ``tp``
clear. A request held high counts once.

``strobe`` falls only on the edge where the reset enters feedback. It therefore stays high
through the measurement of the hit that its charge makes and through compensate and null, and
the charge of its falling edge drains through the closed feedback switch. If the pulse makes no
hit, ``strobe`` stays high until the refresh reset (16 us after ready) or a restart reaches
feedback. Clearing ``tp`` by a load likewise leaves ``strobe`` high until the restarted reset
reaches feedback, so the injected charge never leaves the input while the channel is armed.
``rst_n`` clears ``strobe`` at once.

Note that the raw q1 and q2 are read without a synchroniser, so a comparator that trips right at
the deciding edge may or may not hold ``strobe`` back.

Serial interface
----------------

``sdata`` is sampled on the rising edge of ``sclk`` into a shadow shift register. The shadow has
no reset, so it can be filled while ``rst_n`` is low. ``load`` is synchronised into the 200 MHz
clock domain. On its synchronised rising edge the active register takes the shadow word in one
cycle, and the sequencer leaves whatever phase it is in for compensate, with ``clr`` held
through the whole reset as after power-up. A measurement cut this way never raises ``valid``.

``sclk`` may run at up to 250 MHz. The host must keep ``sclk`` idle while ``load`` is high, and
hold ``load`` high for at least four clock periods (20 ns). Because the shadow does not move
while the clock domain samples it, only ``load`` needs a synchroniser. A ``load`` that is already
high when ``rst_n`` is released is seen as a rising edge four to five cycles after the release,
so a host can shift the word in during reset, raise ``load`` and then release ``rst_n``. In that
case ``load`` must stay high, with ``sclk`` idle, until at least 30 ns after ``rst_n`` rises,
because the 20 ns count only starts once the reset synchroniser has let go. The channel benches load the high range that way:
59 bits at 250 MHz from 50 ns (the last rising ``sclk`` at 282 ns), ``load`` at 290 ns and
``rst_n`` at 300 ns. The restart then costs about 10 ns of the first reset, and ready rises at
473 ns instead of 463 ns (``ready`` bench at tt with the load, and ``hit`` without it, both in
``.ci/run`` on commit eba0c98, OTA extracted, when the word had 50 bits and ``load`` rose at
270 ns). The longer word moves only the time of ``load``, which still rises before ``rst_n``, so
the restart is seen at the same clock edge as before.

Until a word is loaded the outputs hold the reset values, so a host that never uses the
interface gets the low range with codes 134 and 176. ``load`` must then be tied low. A ``load``
held high from power-up with nothing shifted in would hand the shadow's random content to the
channel.

A hit measured before a load keeps its ``valid`` until the restarted reset reaches arm, while
``code1``, ``code2`` and ``rng`` already show the new word. Such a hit belongs to the settings in
force before the load, so a host should read a hit before it loads a new word.

Timing
------

The logic is built by the kit's stock OpenROAD flow (``make flow``) at a 200 MHz clock with the
slow and fast corners of the standard cells and a 5% derate. ``sclk`` is constrained as a
250 MHz clock, asynchronous to ``clk``. ``rst_n``, ``load``, ``q1``, ``q2`` and ``tp`` are
false paths into their synchronisers (and, for ``q1`` and ``q2``, into the ``strobe`` flop).
``strobe`` is timed as a registered output like the switch controls. ``timediff`` is the raw
``q1 & ~q2 & ready`` and its width is measured in analog, so it is not timed against the clock.

First hit after a restart
-------------------------

The reset after power-up or after a load stores THR1 about 1 mV high. The clamps connect each
comparator's coupling capacitor to its DAC tap, and the common-mode movement of the shaper
output during the reset pumps charge into the taps. THR1 at code 134 comes from the middle of a
fine string (about 8 kOhm), so it recovers over about 100 ns, while THR2 at code 176 sits on a
coarse tap and hardly moves. At tt a 20 fC hit in the high range right after power-up gave a
TimeDIFF of 1.807 ns (the first version of the model bench's channel deck), and the same hit
after the next reset gives 1.964 ns (the present deck, in ``.ci/run`` on commit eba0c98). Every later reset,
after a hit or a refresh, stores the settled level. Calibration data should therefore skip the
first hit after power-up or a load.
