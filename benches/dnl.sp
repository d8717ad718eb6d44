* Threshold DAC differential nonlinearity, every code of both tap selectors

vsupply vdd 0 {vdd}
xdac code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 thr1 thr2 ref vdd 0 dac

* code bits from one swept level
* Each bit moves on a ramp over the middle three quarters of the interval between two codes, in
* six steps of 8 points a code. Abrupt bit steps made every sweep point fall back to gmin stepping,
* about 0.6 s each. Ramps of two or three steps fell back at more points and ran longer than six.
vsweep sweep 0 0
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
.func ramp(x) {min(max((x - floor(x) - 0.125) / 0.75, 0), 1)}
.func level(x, weight) {vdd * (bit(floor(x), weight) + (bit(floor(x) + 1, weight) - bit(floor(x), weight)) * ramp(x))}
bcode1_7 code1_7 0 v = level(v(sweep), 128)
bcode1_6 code1_6 0 v = level(v(sweep), 64)
bcode1_5 code1_5 0 v = level(v(sweep), 32)
bcode1_4 code1_4 0 v = level(v(sweep), 16)
bcode1_3 code1_3 0 v = level(v(sweep), 8)
bcode1_2 code1_2 0 v = level(v(sweep), 4)
bcode1_1 code1_1 0 v = level(v(sweep), 2)
bcode1_0 code1_0 0 v = level(v(sweep), 1)
bcode2_7 code2_7 0 v = level(v(sweep), 128)
bcode2_6 code2_6 0 v = level(v(sweep), 64)
bcode2_5 code2_5 0 v = level(v(sweep), 32)
bcode2_4 code2_4 0 v = level(v(sweep), 16)
bcode2_3 code2_3 0 v = level(v(sweep), 8)
bcode2_2 code2_2 0 v = level(v(sweep), 4)
bcode2_1 code2_1 0 v = level(v(sweep), 2)
bcode2_0 code2_0 0 v = level(v(sweep), 1)

.control
* A 1e-6 reltol resolves 0.4 uV at ref, well under 0.01 LSB. Leave abstol at its default,
* because 1e-16 A made most operating points fall back to a transient and stall. One mismatch
* sample lost a point in mid-transition with the default itl2 of 50.
option reltol=1e-6 vntol=1e-9 itl2=200
dc vsweep 0 255 0.125
let step1 = v(thr1) - v(ref)
let step2 = v(thr2) - v(ref)

shell rm -f dnl.txt
let code = 0
while code < 256
  let value1 = step1[8 * code]
  let value2 = step2[8 * code]
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = code + 1
end

let dac_ua = -i(vsupply)[1024] * 1e6
let ref_ratio = v(ref)[1024] / v(vdd)[1024]
echo "dac_ua = $&dac_ua"
echo "ref_ratio = $&ref_ratio"
.endc
.end
