aquaslope headroom: drain-source voltage above saturation of the OTA's devices, schematic only

vdd vdd 0 {vdd}
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice

xbias ibias_ota ibias_sh ibias_c1 ibias_c2 vcm_rst vcm_amp vcm_sh vdd 0 bias
xload1 ibias_c1 ibias_c1 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xload2 ibias_c2 ibias_c2 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* OTA and network apart, with Middlebrook injection between them for both loops
xota inp inn oa_p oa_n vcm cm cc ibias_ota vdd 0 ota
vinjp oa_p outp dc 0 ac 0
vinjn oa_n outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
xnetwork inp inn outp outn rng nul fb vcm_rst vcm_amp vcm cm vdd 0 csa_network
xshaper outp outn shaper_p shaper_n shr vcm_sh ibias_sh vdd 0 shaper

* detector, and dummy
idet 0 det dc 0 ac 0
rdet det inn 50
cdet det 0 20p
rdummy dum inp 50
cdummy dum 0 20p

* Cf replicas, read by a 1 A AC current, give the feedback capacitance at this corner
icf_low 0 cf_low dc 0 ac 1
xcf_low cf_low 0 cap_cmim w=7.25u l=7.25u
rcf_low cf_low 0 1G
icf_high 0 cf_high dc 0 ac 1
xcf_high_a cf_high 0 cap_cmim w=7.25u l=7.25u
xcf_high_b cf_high 0 cap_cmim w=8.9u l=8.9u
rcf_high cf_high 0 1G

* Bench inductors hold the DC point of the inputs at vcm_rst plus or minus half the output
* difference, so the OTA keeps its own offset while its common mode cannot run into the second
* stable state (inputs and outputs near vdd, pair off). The 100 kOhm lets the CMFB set the
* common mode where the feedback switch is closed. vswing sets an output difference at DC for
* the gain at the ends of the swing.
ehold1 hold1 vcm_rst outp outn 0.5
vswing1 hold1 swing1 dc 0
rhold1 swing1 lh1 100k
lhold1 lh1 inn 1G
ehold2 hold2 vcm_rst outn outp 0.5
vswing2 hold2 swing2 dc 0
rhold2 swing2 lh2 100k
lhold2 lh2 inp 1G

* Soft clamps on the inputs take away the second stable state (inputs and outputs near vdd, pair
* off), which the reset point otherwise falls into. Near the working point they carry under 0.1 nA.
bclamp1 inn 0 i = 0.1 * 0.01 * ln(1 + exp((v(inn) - 0.5) / 0.01))
bclamp2 inp 0 i = 0.1 * 0.01 * ln(1 + exp((v(inp) - 0.5) / 0.01))

vrng rng 0 0
vfb fb 0 0
vcc cc 0 0
vnul nul 0 0
vshr shr 0 0




* Device names exist only in the schematic, so this bench runs with --schematic.
.control
save all
+ @n.xota.xmp1.nsg13_lv_pmos[vds] @n.xota.xmp1.nsg13_lv_pmos[vdss]
+ @n.xota.xmpt.nsg13_lv_pmos[vds] @n.xota.xmpt.nsg13_lv_pmos[vdss]
+ @n.xota.xmn1.nsg13_lv_nmos[vds] @n.xota.xmn1.nsg13_lv_nmos[vdss]
+ @n.xota.xmn3.nsg13_lv_nmos[vds] @n.xota.xmn3.nsg13_lv_nmos[vdss]
+ @n.xota.xmnc1.nsg13_lv_nmos[vds] @n.xota.xmnc1.nsg13_lv_nmos[vdss]
+ @n.xota.xmpc1.nsg13_lv_pmos[vds] @n.xota.xmpc1.nsg13_lv_pmos[vdss]
+ @n.xota.xmpf1a.nsg13_lv_pmos[vds] @n.xota.xmpf1a.nsg13_lv_pmos[vdss]
+ @n.xota.xm5.nsg13_lv_pmos[vds] @n.xota.xm5.nsg13_lv_pmos[vdss]
+ @n.xota.xm7.nsg13_lv_nmos[vds] @n.xota.xm7.nsg13_lv_nmos[vdss]

* amplifying
op
let supply = v(vdd)
set supply_value = $&supply
let h = 1000 * (abs(@n.xota.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xota.xmp1.nsg13_lv_pmos[vdss]))
echo "headroom_pair_mv = $&h"
let h = 1000 * (abs(@n.xota.xmpt.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpt.nsg13_lv_pmos[vdss]))
echo "headroom_tail_mv = $&h"
let h = 1000 * (abs(@n.xota.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xota.xmn1.nsg13_lv_nmos[vdss]))
echo "headroom_sink_mv = $&h"
let h = 1000 * (abs(@n.xota.xmn3.nsg13_lv_nmos[vds]) - abs(@n.xota.xmn3.nsg13_lv_nmos[vdss]))
echo "headroom_sink_cmfb_mv = $&h"
let h = 1000 * (abs(@n.xota.xmnc1.nsg13_lv_nmos[vds]) - abs(@n.xota.xmnc1.nsg13_lv_nmos[vdss]))
echo "headroom_ncascode_mv = $&h"
let h = 1000 * (abs(@n.xota.xmpc1.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpc1.nsg13_lv_pmos[vdss]))
echo "headroom_pcascode_mv = $&h"
let h = 1000 * (abs(@n.xota.xmpf1a.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpf1a.nsg13_lv_pmos[vdss]))
echo "headroom_source_mv = $&h"
let h = 1000 * (abs(@n.xota.xm5.nsg13_lv_pmos[vds]) - abs(@n.xota.xm5.nsg13_lv_pmos[vdss]))
echo "headroom_second_stage_mv = $&h"
let h = 1000 * (abs(@n.xota.xm7.nsg13_lv_nmos[vds]) - abs(@n.xota.xm7.nsg13_lv_nmos[vdss]))
echo "headroom_load_mv = $&h"

* outputs 0.3 V apart each way
alter vswing1 dc = 0.3
alter vswing2 dc = -0.3
op
let h = 1000 * (abs(@n.xota.xmnc1.nsg13_lv_nmos[vds]) - abs(@n.xota.xmnc1.nsg13_lv_nmos[vdss]))
echo "headroom_ncascode_swing_a_mv = $&h"
let h = 1000 * (abs(@n.xota.xmpc1.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpc1.nsg13_lv_pmos[vdss]))
echo "headroom_pcascode_swing_a_mv = $&h"
let h = 1000 * (abs(@n.xota.xmpf1a.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpf1a.nsg13_lv_pmos[vdss]))
echo "headroom_source_swing_a_mv = $&h"
let h = 1000 * (abs(@n.xota.xm5.nsg13_lv_pmos[vds]) - abs(@n.xota.xm5.nsg13_lv_pmos[vdss]))
echo "headroom_second_stage_swing_a_mv = $&h"
let h = 1000 * (abs(@n.xota.xm7.nsg13_lv_nmos[vds]) - abs(@n.xota.xm7.nsg13_lv_nmos[vdss]))
echo "headroom_load_swing_a_mv = $&h"
alter vswing1 dc = -0.3
alter vswing2 dc = 0.3
op
let h = 1000 * (abs(@n.xota.xmnc1.nsg13_lv_nmos[vds]) - abs(@n.xota.xmnc1.nsg13_lv_nmos[vdss]))
echo "headroom_ncascode_swing_b_mv = $&h"
let h = 1000 * (abs(@n.xota.xmpc1.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpc1.nsg13_lv_pmos[vdss]))
echo "headroom_pcascode_swing_b_mv = $&h"
let h = 1000 * (abs(@n.xota.xmpf1a.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpf1a.nsg13_lv_pmos[vdss]))
echo "headroom_source_swing_b_mv = $&h"
let h = 1000 * (abs(@n.xota.xm5.nsg13_lv_pmos[vds]) - abs(@n.xota.xm5.nsg13_lv_pmos[vdss]))
echo "headroom_second_stage_swing_b_mv = $&h"
let h = 1000 * (abs(@n.xota.xm7.nsg13_lv_nmos[vds]) - abs(@n.xota.xm7.nsg13_lv_nmos[vdss]))
echo "headroom_load_swing_b_mv = $&h"

* reset, feedback switch closed
alter vswing1 dc = 0
alter vswing2 dc = 0
alter vfb dc = $supply_value
alter vcc dc = $supply_value
op
let h = 1000 * (abs(@n.xota.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xota.xmp1.nsg13_lv_pmos[vdss]))
echo "headroom_pair_reset_mv = $&h"
let h = 1000 * (abs(@n.xota.xmpt.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpt.nsg13_lv_pmos[vdss]))
echo "headroom_tail_reset_mv = $&h"
let h = 1000 * (abs(@n.xota.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xota.xmn1.nsg13_lv_nmos[vdss]))
echo "headroom_sink_reset_mv = $&h"
let h = 1000 * (abs(@n.xota.xmn3.nsg13_lv_nmos[vds]) - abs(@n.xota.xmn3.nsg13_lv_nmos[vdss]))
echo "headroom_sink_cmfb_reset_mv = $&h"
let h = 1000 * (abs(@n.xota.xmnc1.nsg13_lv_nmos[vds]) - abs(@n.xota.xmnc1.nsg13_lv_nmos[vdss]))
echo "headroom_ncascode_reset_mv = $&h"
.endc

.end
