* Channel under test with its detector, dummy, thresholds and sequencer
* The bench supplies vdd, t_rst_release, the detector current idet and a serial include.

.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sequencer.inc

* detector behind 50 ohm, its capacitance and current idet set by the bench, and the 20 pF dummy
rdet det in 50
rdummy dum dummy 50
cdummy dum 0 20p

* test-pulse level, 0 unless the bench sets it, from a 50 ohm source
.param vcal=0
vcal_source vcal_source 0 {vcal}
rcal vcal_source vcal 50

* Threshold codes and rng come from the logic's configuration register, through the kit
* buffers in the sequencer include. The bench adds the serial interface: serial_idle.inc keeps
* the reset values (codes 134 and 176, low range), serial_high.inc loads the high range during
* reset.

xchannel in dummy rng code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 cc nul fb shr clamp clr q1 q2 strobe vcal
+ vdd_channel 0 channel
vchannel vdd vdd_channel 0

