aquaslope model_csa: OTA gain and input capacitance, CSA and shaper response, and output noise

* Run by the model bench, which puts the corner's header and cells ahead of this deck.
vdd vdd 0 {vdd}
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice

xbias ibias_ota ibias_sh ibias_c1 ibias_c2 vcm_rst vcm_amp vcm_sh vdd 0 bias

* OTA with sense sources at its inputs
vsensep inp ota_inp 0
vsensen inn ota_inn 0
xota ota_inp ota_inn csa_p csa_n vcm cm cc ibias_ota vdd 0 ota
xnetwork inp inn csa_p csa_n rng nul fb vcm_rst vcm_amp vcm cm vdd 0 csa_network
xshaper csa_p csa_n shaper_p shaper_n shr vcm_sh ibias_sh vdd 0 shaper

* comparators armed as the shaper's load, DC paths through 1 GOhm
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

* detector and dummy
idet 0 det dc 0 ac 1
rdet det inn 50
cdet det 0 20p
rdummy dum inp 50
cdummy dum 0 20p

* Bench inductors set the DC point of the open-loop inputs, as in the loop bench. Above 1 kHz
* they are open, so the loop is the CSA's own.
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

.control
option itl1=1000
set wr_singlescale
set wr_vecnames

* One sweep per range gives the OTA's gain in its loop, its input admittance, and the CSA and
* shaper outputs per unit detector current.
ac dec 10 10k 1G
let ota_gain = (v(csa_p) - v(csa_n)) / (v(ota_inn) - v(ota_inp))
let input_admittance = i(vsensen) / v(inn)
let csa_diff = v(csa_p) - v(csa_n)
let shaper_diff = v(shaper_p) - v(shaper_n)
let ota_re = real(ota_gain)
let ota_im = imag(ota_gain)
let input_re = real(input_admittance)
let input_im = imag(input_admittance)
let csa_re = real(csa_diff)
let csa_im = imag(csa_diff)
let shaper_re = real(shaper_diff)
let shaper_im = imag(shaper_diff)
wrdata chain_low.txt ota_re ota_im input_re input_im csa_re csa_im shaper_re shaper_im
noise v(shaper_p, shaper_n) idet dec 10 10k 1G
setplot previous
wrdata noise_low.txt onoise_spectrum

let supply = @vdd[dc]
alter vrng dc = $&supply
ac dec 10 10k 1G
let ota_gain = (v(csa_p) - v(csa_n)) / (v(ota_inn) - v(ota_inp))
let input_admittance = i(vsensen) / v(inn)
let csa_diff = v(csa_p) - v(csa_n)
let shaper_diff = v(shaper_p) - v(shaper_n)
let ota_re = real(ota_gain)
let ota_im = imag(ota_gain)
let input_re = real(input_admittance)
let input_im = imag(input_admittance)
let csa_re = real(csa_diff)
let csa_im = imag(csa_diff)
let shaper_re = real(shaper_diff)
let shaper_im = imag(shaper_diff)
wrdata chain_high.txt ota_re ota_im input_re input_im csa_re csa_im shaper_re shaper_im
noise v(shaper_p, shaper_n) idet dec 10 10k 1G
setplot previous
wrdata noise_high.txt onoise_spectrum
.endc

.end
