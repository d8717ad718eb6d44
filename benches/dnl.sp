* Threshold DAC differential nonlinearity, every code of both tap selectors

vsupply vdd 0 {vdd}
xdac code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 thr1 thr2 ref vdd 0 dac

* segment bits from one swept level, fine bits at zero
* Both selectors take the same segment at each point, as they load the coarse string at every code
* of the old full sweep. At DC the tap tree carries no current, so the tap that a code selects
* stands at its fine-string node, and the 16 codes of a segment are read from those nodes at one
* point. Each bit moves on a ramp over the middle three quarters of the interval between two
* segments, in six steps of 8 points a segment. Abrupt bit steps made every sweep point fall back
* to gmin stepping, about 0.6 s each.
vsweep sweep 0 0
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
.func ramp(x) {min(max((x - floor(x) - 0.125) / 0.75, 0), 1)}
.func level(x, weight) {vdd * (bit(floor(x), weight) + (bit(floor(x) + 1, weight) - bit(floor(x), weight)) * ramp(x))}
bcode1_7 code1_7 0 v = level(v(sweep), 8)
bcode1_6 code1_6 0 v = level(v(sweep), 4)
bcode1_5 code1_5 0 v = level(v(sweep), 2)
bcode1_4 code1_4 0 v = level(v(sweep), 1)
vcode1_3 code1_3 0 0
vcode1_2 code1_2 0 0
vcode1_1 code1_1 0 0
vcode1_0 code1_0 0 0
bcode2_7 code2_7 0 v = level(v(sweep), 8)
bcode2_6 code2_6 0 v = level(v(sweep), 4)
bcode2_5 code2_5 0 v = level(v(sweep), 2)
bcode2_4 code2_4 0 v = level(v(sweep), 1)
vcode2_3 code2_3 0 0
vcode2_2 code2_2 0 0
vcode2_1 code2_1 0 0
vcode2_0 code2_0 0 0

.control
* A 1e-6 reltol resolves 0.4 uV at ref, well under 0.01 LSB. Leave abstol at its default,
* because 1e-16 A made most operating points fall back to a transient and stall. One mismatch
* sample lost a point in mid-transition with the default itl2 of 50.
option reltol=1e-6 vntol=1e-9 itl2=200
dc vsweep 0 15 0.125

shell rm -f dnl.txt
let segment = 0
while segment < 16
  let point = 8 * segment
  let base = v(ref)[point]
  let code = 16 * segment + 0
  let value1 = v(xdac.fine1_0)[point] - base
  let value2 = v(xdac.fine2_0)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 1
  let value1 = v(xdac.fine1_1)[point] - base
  let value2 = v(xdac.fine2_1)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 2
  let value1 = v(xdac.fine1_2)[point] - base
  let value2 = v(xdac.fine2_2)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 3
  let value1 = v(xdac.fine1_3)[point] - base
  let value2 = v(xdac.fine2_3)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 4
  let value1 = v(xdac.fine1_4)[point] - base
  let value2 = v(xdac.fine2_4)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 5
  let value1 = v(xdac.fine1_5)[point] - base
  let value2 = v(xdac.fine2_5)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 6
  let value1 = v(xdac.fine1_6)[point] - base
  let value2 = v(xdac.fine2_6)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 7
  let value1 = v(xdac.fine1_7)[point] - base
  let value2 = v(xdac.fine2_7)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 8
  let value1 = v(xdac.fine1_8)[point] - base
  let value2 = v(xdac.fine2_8)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 9
  let value1 = v(xdac.fine1_9)[point] - base
  let value2 = v(xdac.fine2_9)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 10
  let value1 = v(xdac.fine1_10)[point] - base
  let value2 = v(xdac.fine2_10)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 11
  let value1 = v(xdac.fine1_11)[point] - base
  let value2 = v(xdac.fine2_11)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 12
  let value1 = v(xdac.fine1_12)[point] - base
  let value2 = v(xdac.fine2_12)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 13
  let value1 = v(xdac.fine1_13)[point] - base
  let value2 = v(xdac.fine2_13)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 14
  let value1 = v(xdac.fine1_14)[point] - base
  let value2 = v(xdac.fine2_14)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let code = 16 * segment + 15
  let value1 = v(xdac.fine1_15)[point] - base
  let value2 = v(xdac.fine2_15)[point] - base
  echo "$&code $&value1 $&value2" >> dnl.txt
  let segment = segment + 1
end

let dac_ua = -i(vsupply)[64] * 1e6
let ref_ratio = v(ref)[64] / v(vdd)[64]
echo "dac_ua = $&dac_ua"
echo "ref_ratio = $&ref_ratio"
.endc
.end
