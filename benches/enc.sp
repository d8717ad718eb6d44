aquaslope enc: noise of CSA, shaper and comparator in the low range, amplifying, and THR1 margin

vdd vdd 0 {vdd}
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/benches/codes.inc

xbias ibias_ota ibias_sh ibias_c1 ibias_c2 vcm_rst vcm_amp vcm_sh vdd 0 bias
xota inp inn csa_p csa_n vcm cm cc ibias_ota vdd 0 ota
xnetwork inp inn csa_p csa_n rng nul fb vcm_rst vcm_amp vcm cm vdd 0 csa_network
xshaper csa_p csa_n shaper_p shaper_n shr vcm_sh ibias_sh vdd 0 shaper

* Both comparators are armed. Their floating inputs get a DC path through 1 GOhm, which is open
* at the frequencies that count and adds no visible noise.
xcomparator1 shaper_p shaper_n ref ref clamp clamp q1 ibias_c1 vdd 0 comparator
xcomparator2 shaper_p shaper_n ref ref clamp clamp q2 ibias_c2 vdd 0 comparator
rdc1p xcomparator1.inp ref 1G
rdc1n xcomparator1.inn ref 1G
rdc2p xcomparator2.inp ref 1G
rdc2n xcomparator2.inn ref 1G
rref vdd ref 28k
rrefb ref 0 12k
xload1 q1b q1 vdd 0 sg13g2_inv_1
xload2 q2b q2 vdd 0 sg13g2_inv_1

* detector with its AC source, and dummy
idet 0 det dc 0 ac 1
rdet det inn 50
cdet det 0 20p
rdummy dum inp 50
cdummy dum 0 20p

* Bench inductors hold the inputs at vcm_rst plus or minus half the output difference, as in
* the loop bench. The 100 kOhm and its noise are behind 1 GH.
ehold1 hold1 vcm_rst csa_p csa_n 0.5
rhold1 hold1 lh1 100k
lhold1 lh1 inn 1G
ehold2 hold2 vcm_rst csa_n csa_p 0.5
rhold2 hold2 lh2 100k
lhold2 lh2 inp 1G
bclamp1 inn 0 i = 0.1 * 0.01 * ln(1 + exp((v(inn) - 0.5) / 0.01))
bclamp2 inp 0 i = 0.1 * 0.01 * ln(1 + exp((v(inp) - 0.5) / 0.01))

vrng rng 0 0
vfb fb 0 0
vcc cc 0 0
vnul nul 0 0
vshr shr 0 0
vclamp clamp 0 0

* Budgets below THR1 at the comparator input: a 3-sigma comparator offset and the shaper's move
* after the clamps open.
.param offset_3sigma=4.5m release_move=3m
vthr1 thr1_level 0 {code1 * 0.25e-3 * vdd / 1.2 - offset_3sigma - release_move}

.control
* The default DC iteration limit left some operating points to the transient fallback.
option itl1=1000
op
let thr1_net = v(thr1_level)
set thr1_net_value = $&thr1_net

* ENC from the shaper output noise and the step per fC
ac lin 1 300k 300k
let step_per_fc = abs(v(shaper_p) - v(shaper_n)) * 2 * pi * 300e3 * 1e-15
set step_value = $&step_per_fc
let step_mv = step_per_fc * 1000
set step_mv_value = $&step_mv

* preamplifier gain of comparator 1, from its input to its first stage's output
ac lin 1 10meg 10meg
let preamp_gain = abs(v(xcomparator1.x1p) - v(xcomparator1.x1n)) / abs(v(xcomparator1.inp) - v(xcomparator1.inn))
set preamp_gain_value = $&preamp_gain
let coupling = abs(v(xcomparator1.inp) - v(xcomparator1.inn)) / abs(v(shaper_p) - v(shaper_n))
set coupling_value = $&coupling

noise v(shaper_p, shaper_n) idet dec 20 10k 1G
let enc_fc = onoise_total / $step_value
set enc_value = $&enc_fc
let noise_uv = onoise_total * 1e6
set noise_value = $&noise_uv

* noise at comparator 1's input, its own preamplifier included
noise v(xcomparator1.x1p, xcomparator1.x1n) idet dec 20 10k 1G
let comparator_noise = onoise_total / $preamp_gain_value
let comparator_noise_uv = comparator_noise * 1e6
let thr1_margin_sigma = $thr1_net_value / comparator_noise

echo "enc_fc = $enc_value"
echo "noise_uv = $noise_value"
echo "step_mv_per_fc = $step_mv_value"
echo "coupling_ratio = $coupling_value"
echo "comparator_noise_uv = $&comparator_noise_uv"
echo "thr1_margin_sigma = $&thr1_margin_sigma"
.endc

.end
