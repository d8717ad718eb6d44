aquaslope step: charge kept on Cf 50 ns after a charge, low and high range

vdd vdd 0 pwl(0 0 200n {vdd})
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice

xbias ibias_ota ibias_sh ibias_c1 ibias_c2 vcm_rst vcm_amp vcm_sh vdd 0 bias
xload1 ibias_c1 ibias_c1 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xload2 ibias_c2 ibias_c2 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcsa dummy in csa_p csa_n rng nul fb cc vcm_rst vcm_amp ibias_ota vdd 0 csa
xshaper csa_p csa_n shaper_p shaper_n shr vcm_sh ibias_sh vdd 0 shaper

* detector and dummy
rdet det in 50
cdet det 0 20p
rdummy dum dummy 50
cdummy dum 0 20p

* one reset as the sequencer runs it, then the charge at 450 ns
.param range_level=0 q_test=4f
vrng rng_in 0 {range_level}
vnul nul_in 0 pwl(0 {vdd} 320n {vdd} 320.1n 0)
vfb fb_in 0 pwl(0 0 300n 0 300.1n {vdd} 370n {vdd} 370.1n 0)
vcc cc_in 0 pwl(0 {vdd} 375n {vdd} 375.1n 0)
vshr shr_in 0 pwl(0 {vdd} 320n {vdd} 320.1n 0)
xbrng rng rng_in vdd 0 sg13g2_buf_4
xbnul nul nul_in vdd 0 sg13g2_buf_4
xbfb fb fb_in vdd 0 sg13g2_buf_4
xbcc cc cc_in vdd 0 sg13g2_buf_4
xbshr shr shr_in vdd 0 sg13g2_buf_4
idet 0 det pwl(0 0 450n 0 451n {0.4 * q_test / 1n} 455n 0)

* Cf replicas, read by a 1 A AC current, give the feedback capacitance at this corner
icf_low 0 cf_low dc 0 ac 1
xcf_low cf_low 0 cap_cmim w=7.25u l=7.25u
rcf_low cf_low 0 1G
icf_high 0 cf_high dc 0 ac 1
xcf_high_a cf_high 0 cap_cmim w=7.25u l=7.25u
xcf_high_b cf_high 0 cap_cmim w=8.9u l=8.9u
rcf_high cf_high 0 1G

.control
save v(csa_p) v(csa_n) v(cf_low) v(cf_high) v(vdd)
ac lin 1 100k 100k
let cf_low = 1 / abs(v(cf_low) * 2 * pi * 100k)
let cf_high = 1 / abs(v(cf_high) * 2 * pi * 100k)
set cf_low_value = $&cf_low
set cf_high_value = $&cf_high

tran 0.2n 510n
let diff = v(csa_n) - v(csa_p)
meas tran base_low find diff at=449n
meas tran step_low find diff at=500n
let kept_low = 100 * (step_low - base_low) / (4e-15 / $cf_low_value)
set kept_low_value = $&kept_low
meas tran supply find v(vdd) at=400n

alterparam range_level = $&supply
alterparam q_test = 10f
reset
tran 0.2n 510n
let diff = v(csa_n) - v(csa_p)
meas tran base_high find diff at=449n
meas tran step_high find diff at=500n
let kept_high = 100 * (step_high - base_high) / (10e-15 / $cf_high_value)

echo "charge_kept_low_50ns_pct = $kept_low_value"
echo "charge_kept_high_50ns_pct = $&kept_high"
.endc

.end
