aquaslope model_dac: threshold taps at the channel's codes

* Run by the model bench, which puts the corner's header and cells ahead of this deck.
vdd vdd 0 {vdd}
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
xdac code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 thr1 thr2 ref vdd 0 dac
xw5 thr1 0 cparasitic c=40f
xw6 thr2 0 cparasitic c=40f
xw7 ref 0 cparasitic c=60f

.control
op
let ref_v = v(ref)
let tap1_mv = 1000 * (v(thr1) - v(ref))
let tap2_mv = 1000 * (v(thr2) - v(ref))
echo "ref_v = $&ref_v"
echo "tap1_mv = $&tap1_mv"
echo "tap2_mv = $&tap2_mv"
.endc

.end
