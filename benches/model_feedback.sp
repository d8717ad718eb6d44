aquaslope model_feedback: feedback capacitance of the CSA network in both ranges

* Run by the model bench, which puts the corner's header and cells ahead of this deck. The
* network's outputs are driven and its inputs held, so the current into each input is that of
* the capacitance from the opposite output. The levels are mid-supply, near the bias levels.
vdd vdd 0 {vdd}
.include $ROOT/spice/csa.spice

xnetwork inp inn outp outn rng nul fb vcm_rst vcm_amp vcm cm vdd 0 csa_network
vrst vcm_rst 0 {vdd / 2}
vamp vcm_amp 0 {vdd / 2}
vinn inn vcm_rst 0
vinp inp vcm_rst 0
voutp outp vcm_amp dc 0 ac 0.5
voutn outn vcm_amp dc 0 ac 0.5 180

vrng rng 0 0
vfb fb 0 0
vnul nul 0 0

.control
set wr_singlescale
set wr_vecnames
ac dec 10 10k 1G
let feedback_admittance = i(vinn) / (v(outp) - v(vcm_amp))
let feedback_re = real(feedback_admittance)
let feedback_im = imag(feedback_admittance)
wrdata feedback_low.txt feedback_re feedback_im
let supply = @vdd[dc]
alter vrng dc = $&supply
ac dec 10 10k 1G
let feedback_admittance = i(vinn) / (v(outp) - v(vcm_amp))
let feedback_re = real(feedback_admittance)
let feedback_im = imag(feedback_admittance)
wrdata feedback_high.txt feedback_re feedback_im
.endc

.end
