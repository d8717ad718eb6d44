* Bias block: reference current, start-up under a supply ramp, common-mode levels

* 200 ns supply ramp, as in the channel benches
vsupply vdd 0 dc {vdd} pwl(0 0 200n {vdd})
xbias ota sh c1 c2 vcm_rst vcm_amp vcm_sh vdd 0 bias

* next stages' NMOS diodes, each behind a current probe
vpota ota ota_load 0
vpsh sh sh_load 0
vpc1 c1 c1_load 0
vpc2 c2 c2_load 0
xmlota ota_load ota_load 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmlsh sh_load sh_load 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmlc1 c1_load c1_load 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmlc2 c2_load c2_load 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* second cell on a 1 us ramp
vslow slow 0 dc {vdd} pwl(0 0 1u {vdd})
xslow slow_ota slow_sh slow_c1 slow_c2 slow_rst slow_amp slow_sh_cm slow 0 bias
vpslow slow_ota slow_load 0
xmlslow slow_load slow_load 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmlslow_sh slow_sh slow_sh 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmlslow_c1 slow_c1 slow_c1 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmlslow_c2 slow_c2 slow_c2 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

.control
* operating point at full supply
op
let high = v(vdd)
let ibias_ua = i(vpota) * 1e6
let ibias_sh_ua = i(vpsh) * 1e6
let ibias_c1_ua = i(vpc1) * 1e6
let ibias_c2_ua = i(vpc2) * 1e6
let ibias_sized_ratio = ibias_ua / 10
let vcm_rst_ratio = v(vcm_rst) / high
let vcm_amp_ratio = v(vcm_amp) / high
let vcm_sh_ratio = v(vcm_sh) / high
let supply_ua = -i(vsupply) * 1e6

* core and start-up, without outputs and divider
let core_ua = (@n.xbias.xmp3.nsg13_lv_pmos[ids] + @n.xbias.xmp4.nsg13_lv_pmos[ids] + @n.xbias.xmpt.nsg13_lv_pmos[ids] + @n.xbias.xmpi.nsg13_lv_pmos[ids]) * 1e6
let startup_na = (@n.xbias.xmnk.nsg13_lv_nmos[ids] + @n.xbias.xmnt.nsg13_lv_nmos[ids] + @n.xbias.xmni.nsg13_lv_nmos[ids]) * 1e9
echo "ibias_ua = $&ibias_ua"
echo "ibias_sh_ua = $&ibias_sh_ua"
echo "ibias_c1_ua = $&ibias_c1_ua"
echo "ibias_c2_ua = $&ibias_c2_ua"
echo "ibias_sized_ratio = $&ibias_sized_ratio"
echo "vcm_rst_ratio = $&vcm_rst_ratio"
echo "vcm_amp_ratio = $&vcm_amp_ratio"
echo "vcm_sh_ratio = $&vcm_sh_ratio"
echo "supply_ua = $&supply_ua"
echo "core_ua = $&core_ua"
echo "startup_na = $&startup_na"

* The tran plot does not see the op vectors, so the op currents go over as variables.
set ota_op = $&ibias_ua
set sh_op = $&ibias_sh_ua
set c1_op = $&ibias_c1_ua
set c2_op = $&ibias_c2_ua
* The second cell has its own mismatch draw, so it is judged against its own operating point.
let slow_ua = i(vpslow) * 1e6
set slow_op = $&slow_ua

* both ramps from the all-zero state
tran 0.5n 2u 0 2n uic

* settling into 2% of the operating point, from the end of each ramp
* Each late_ vector is the time while that output is outside the band, so its maximum is the
* last exit. A negative settling time means the current was settled before its supply was.
let late_ota = time * (abs(i(vpota) / ($ota_op * 1e-6) - 1) gt 0.02)
let late_sh = time * (abs(i(vpsh) / ($sh_op * 1e-6) - 1) gt 0.02)
let late_c1 = time * (abs(i(vpc1) / ($c1_op * 1e-6) - 1) gt 0.02)
let late_c2 = time * (abs(i(vpc2) / ($c2_op * 1e-6) - 1) gt 0.02)
let late_slow = time * (abs(i(vpslow) / ($slow_op * 1e-6) - 1) gt 0.02)

* latest of the four outputs
let late_a = vecmax(late_ota)
let late_b = vecmax(late_sh)
let late_ab = (late_a + late_b + abs(late_a - late_b)) / 2
let late_c = vecmax(late_c1)
let late_d = vecmax(late_c2)
let late_cd = (late_c + late_d + abs(late_c - late_d)) / 2
let late = (late_ab + late_cd + abs(late_ab - late_cd)) / 2
let settle_ns = (late - 200n) * 1e9
let settle_slow_ns = (vecmax(late_slow) - 1u) * 1e9

meas tran ramp_ota_a find i(vpota) at=1.95u
meas tran ramp_c2_a find i(vpc2) at=1.95u
meas tran ramp_slow_a find i(vpslow) at=1.95u
meas tran ramp_supply_min_a min i(vsupply)
let ibias_ratio = ramp_ota_a / ($ota_op * 1e-6)
let ibias_c2_ratio = ramp_c2_a / ($c2_op * 1e-6)
let ibias_slow_ratio = ramp_slow_a / ($slow_op * 1e-6)
let supply_peak_ua = -ramp_supply_min_a * 1e6

echo "settle_ns = $&settle_ns"
echo "settle_slow_ns = $&settle_slow_ns"
echo "ibias_ratio = $&ibias_ratio"
echo "ibias_c2_ratio = $&ibias_c2_ratio"
echo "ibias_slow_ratio = $&ibias_slow_ratio"
echo "supply_peak_ua = $&supply_peak_ua"
.endc
.end
