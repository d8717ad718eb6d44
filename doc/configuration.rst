Configuration register and serial interface
===========================================

The channel's settings sit in one 50-bit register in the logic. A host shifts a new word in on
three pins (``sclk``, ``sdata``, ``load``) and the channel takes it over as a whole, after which
the sequencer runs a fresh reset so that the new thresholds and range are stored before the
next hit. The register drives the two 8-bit threshold codes and the range pin of the analog
channel directly, and gives the sequencer its timeout and the length of each reset phase. The
refresh interval (3200 cycles) and the synchroniser depth (2 stages) stay RTL parameters.

Register
--------

Bits are shifted MSB first, so the first bit sent ends in bit 49.

======  ==========  =====  =====================================================
Bits    Field       Reset  Meaning
======  ==========  =====  =====================================================
49:42   code1       134    THR1 code of the threshold DAC
41:34   code2       176    THR2 code
33      rng         0      range: 0 for 4 to 40 fC (80 fF), 1 for 10 to 100 fC (200 fF)
32:28   timeout     16     longest TimeDIFF, in clock cycles
27:24   compensate  2      reset phase lengths in clock cycles, in the order they run
23:20   null        1
19:16   feedback    4
15:12   settle      10
11:8    open        1
7:4     release     11
3:0     arm         1
======  ==========  =====  =====================================================

The reset word is 0x21AC10214A1B1. A length or a timeout of 0 acts as 1, so no phase can be
skipped. A word whose code2 is not above its code1 is refused (neither taken nor followed by a
restart), because q2 would then trip first and ``valid`` would flag a hit without a TimeDIFF
pulse. With the reset values the reset takes 30 cycles (150 ns at 200 MHz) and the channel is
ready 178 ns after a 100 fC hit. Longer phases can be loaded, for example a longer release when
the release step matters more than the dead time. Shorter ones give up the settling that the
reset values were chosen for (see the channel architecture, Reset timing), and no bench covers
them.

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
50 bits at 250 MHz from 50 ns, ``load`` at 270 ns and ``rst_n`` at 300 ns. The restart then costs
about 10 ns of the first reset, and ready rises at 473 ns instead of 463 ns (``ready`` bench at
tt with the load, and ``hit`` without it, both in ``.ci/run`` on commit eba0c98, OTA extracted).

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
250 MHz clock, asynchronous to ``clk``. ``rst_n``, ``load``, ``q1`` and ``q2`` are false paths into their
synchronisers. ``timediff`` is the raw ``q1 & ~q2 & ready`` and its width is measured in analog,
so it is not timed against the clock.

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
