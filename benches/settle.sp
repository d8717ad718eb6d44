aquaslope settle: reset loop storing a 5 mV offset after the null switch opens

vdd vdd 0 pwl(0 0 200n {vdd})
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice

xbias ibias_ota ibias_sh ibias_c1 ibias_c2 vcm_rst vcm_amp vcm_sh vdd 0 bias
xload1 ibias_c1 ibias_c1 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xload2 ibias_c2 ibias_c2 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* OTA with a 5 mV offset at its input, the CSA network and the shaper as load
vos inp inp_ota dc 5m
xota inp_ota inn csa_p csa_n vcm cm cc ibias_ota vdd 0 ota
xnetwork inp inn csa_p csa_n rng nul fb vcm_rst vcm_amp vcm cm vdd 0 csa_network
xshaper csa_p csa_n shaper_p shaper_n shr vcm_sh ibias_sh vdd 0 shaper

* detector and dummy
rdet det inn 50
cdet det 0 20p
rdummy dum inp 50
cdummy dum 0 20p

* in reset from the start, feedback closed at 250 ns, null open at 300 ns as in the settle phase
vrng rng_in 0 0
vnul nul_in 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vfb fb_in 0 pwl(0 0 250n 0 250.1n {vdd})
vcc cc_in 0 {vdd}
vshr shr_in 0 {vdd}
xbrng rng rng_in vdd 0 sg13g2_buf_4
xbnul nul nul_in vdd 0 sg13g2_buf_4
xbfb fb fb_in vdd 0 sg13g2_buf_4
xbcc cc cc_in vdd 0 sg13g2_buf_4
xbshr shr shr_in vdd 0 sg13g2_buf_4

.control
save v(inp) v(inn)
tran 0.1n 600n
let stored = v(inp) - v(inn)
* The null switch carries the OTA's offset current until it opens, so the stored difference
* first jumps (the kick) and then settles. Ringing is the dip below the final value after it.
meas tran final find stored at=590n
meas tran peak max stored from=300n to=400n
meas tran dip min stored from=300n to=400n
meas tran left find stored at=350n
let settle_kick_pct = 100 * (peak - final) / final
let settle_ring_pct = 100 * (final - dip) / final
let settle_left_uv = 1e6 * abs(left - final)
echo "settle_kick_pct = $&settle_kick_pct"
echo "settle_ring_pct = $&settle_ring_pct"
echo "settle_left_uv = $&settle_left_uv"
let stored_mv = 1000 * final
echo "stored_mv = $&stored_mv"
.endc

.end
