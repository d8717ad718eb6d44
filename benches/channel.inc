* Channel under test with its detector, dummy, thresholds and sequencer
* The bench supplies vdd, range_level, t_rst_release and the detector current idet.

.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sequencer.inc

* detector and dummy, 20 pF behind 50 ohm each; idet is set by the bench
rdet det in 50
cdet det 0 20p
rdummy dum dummy 50
cdummy dum 0 20p

* threshold codes
.include $ROOT/benches/codes.inc
vcode1_7 code1_7 0 {vdd * code_bit(code1, 128)}
vcode1_6 code1_6 0 {vdd * code_bit(code1, 64)}
vcode1_5 code1_5 0 {vdd * code_bit(code1, 32)}
vcode1_4 code1_4 0 {vdd * code_bit(code1, 16)}
vcode1_3 code1_3 0 {vdd * code_bit(code1, 8)}
vcode1_2 code1_2 0 {vdd * code_bit(code1, 4)}
vcode1_1 code1_1 0 {vdd * code_bit(code1, 2)}
vcode1_0 code1_0 0 {vdd * code_bit(code1, 1)}
vcode2_7 code2_7 0 {vdd * code_bit(code2, 128)}
vcode2_6 code2_6 0 {vdd * code_bit(code2, 64)}
vcode2_5 code2_5 0 {vdd * code_bit(code2, 32)}
vcode2_4 code2_4 0 {vdd * code_bit(code2, 16)}
vcode2_3 code2_3 0 {vdd * code_bit(code2, 8)}
vcode2_2 code2_2 0 {vdd * code_bit(code2, 4)}
vcode2_1 code2_1 0 {vdd * code_bit(code2, 2)}
vcode2_0 code2_0 0 {vdd * code_bit(code2, 1)}

* range pin, set by the bench's range_level
vrng rng 0 {range_level}

xchannel in dummy rng code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 cc nul fb shr clamp clr q1 q2 vdd_channel 0 channel
vchannel vdd vdd_channel 0

