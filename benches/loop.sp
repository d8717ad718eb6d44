aquaslope loop: preamplifier loop gains, amplifying in both ranges and in reset, gain and charge kept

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




.control
op
let supply = v(vdd)
set supply_value = $&supply

let out_cm_amp_mv = 1000 * (v(oa_p) + v(oa_n)) / 2
set out_cm_amp_mv_value = $&out_cm_amp_mv
let fold_mv = 1000 * v(xota.f1)
set fold_mv_value = $&fold_mv
let x_mv = 1000 * v(xota.x1)
set x_mv_value = $&x_mv

* amplifying, low range: loop gain, OTA gain and charge kept
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 10k 10G
let tv = -(v(oa_p) - v(oa_n)) / (v(outp) - v(outn))
let a0 = db((v(oa_p) - v(oa_n)) / (v(inn) - v(inp)))
set amp_low_v = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1u
alter @iinjn[acmag] = 1u
alter @iinjn[acphase] = 180
ac dec 40 10k 10G
let idrive = i(vinjp) - i(vinjn)
let ti = -idrive / (idrive + 2u)
let tv = {$amp_low_v}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
set wr_singlescale
set wr_vecnames
wrdata loop_amp_low.txt tdb tph
meas ac fc_amp_low when tdb=0 fall=1
meas ac ph_amp_low find tph at=fc_amp_low
meas ac a0_db find {$amp_low_v}.a0 at=10k
set a0_db_value = $&a0_db
let pm_amp_low = 180 + ph_amp_low
set pm_amp_low_value = $&pm_amp_low
let fc_low_mhz = fc_amp_low / 1e6
set fc_low_value = $&fc_low_mhz
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

alter @idet[acmag] = 1
ac lin 1 100k 100k
let kept = abs((v(outp) - v(outn)) * 2 * pi * 100k * (1 / abs(v(cf_low) * 2 * pi * 100k)))
let kept_low_dc = 100 * kept
set kept_low_dc_value = $&kept_low_dc
let cf_low_ff = 1e15 / abs(v(cf_low) * 2 * pi * 100k)
set cf_low_value = $&cf_low_ff
let cf_high_ff = 1e15 / abs(v(cf_high) * 2 * pi * 100k)
set cf_high_value = $&cf_high_ff
alter @idet[acmag] = 0


alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 0
ac dec 40 10k 10G
let tv = -(v(oa_p) + v(oa_n)) / (v(outp) + v(outn))
set cm_amp_v = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1u
alter @iinjn[acmag] = 1u
alter @iinjn[acphase] = 0
ac dec 40 10k 10G
let idrive = i(vinjp) + i(vinjn)
let ti = -idrive / (idrive + 2u)
let tv = {$cm_amp_v}.tv
let tcm = (tv * ti - 1) / (tv + ti + 2)
let tcmdb = db(tcm)
let tcmph = 180 / pi * cph(tcm)
meas ac fc_cm_amp when tcmdb=0 fall=1
meas ac ph_cm_amp find tcmph at=fc_cm_amp
let pm_cm_amp_deg = 180 + ph_cm_amp
set pm_cm_amp_deg_value = $&pm_cm_amp_deg
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjn[acphase] = 180
alter @iinjn[acphase] = 180

* amplifying, high range
alter vrng dc = $supply_value
op
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
ac dec 40 10k 10G
let tv = -(v(oa_p) - v(oa_n)) / (v(outp) - v(outn))
set amp_high_v = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1u
alter @iinjn[acmag] = 1u
ac dec 40 10k 10G
let idrive = i(vinjp) - i(vinjn)
let ti = -idrive / (idrive + 2u)
let tv = {$amp_high_v}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_amp_high when tdb=0 fall=1
meas ac ph_amp_high find tph at=fc_amp_high
let pm_amp_high = 180 + ph_amp_high
set pm_amp_high_value = $&pm_amp_high
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

alter @idet[acmag] = 1
ac lin 1 100k 100k
let kept = abs((v(outp) - v(outn)) * 2 * pi * 100k * (1 / abs(v(cf_high) * 2 * pi * 100k)))
let kept_high_dc = 100 * kept
set kept_high_dc_value = $&kept_high_dc
alter @idet[acmag] = 0


* gain at the ends of the output swing, 0.3 V a side
alter vrng dc = 0
alter vswing1 dc = 0.3
alter vswing2 dc = -0.3
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
op
ac lin 1 10k 10k
let a0_up = db((v(oa_p) - v(oa_n)) / (v(inn) - v(inp)))
set a0_up_value = $&a0_up
alter vswing1 dc = -0.3
alter vswing2 dc = 0.3
op
ac lin 1 10k 10k
let a0_down = db((v(oa_p) - v(oa_n)) / (v(inn) - v(inp)))
set a0_down_value = $&a0_down
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0

* reset: feedback switch closed, reset compensation in
alter vfb dc = $supply_value
alter vcc dc = $supply_value
alter vswing1 dc = 0
alter vswing2 dc = 0
op
let in_cm_reset_mv = 1000 * (v(inp) + v(inn)) / 2
set in_cm_reset_mv_value = $&in_cm_reset_mv
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
ac dec 40 10k 10G
let tv = -(v(oa_p) - v(oa_n)) / (v(outp) - v(outn))
set reset_v = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1u
alter @iinjn[acmag] = 1u
ac dec 40 10k 10G
let idrive = i(vinjp) - i(vinjn)
let ti = -idrive / (idrive + 2u)
let tv = {$reset_v}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
wrdata loop_reset.txt tdb tph
meas ac fc_reset when tdb=0 fall=1
meas ac ph_reset find tph at=fc_reset
let pm_reset_deg = 180 + ph_reset
set pm_reset_deg_value = $&pm_reset_deg
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 0
ac dec 40 10k 10G
let tv = -(v(oa_p) + v(oa_n)) / (v(outp) + v(outn))
set cm_reset_v = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1u
alter @iinjn[acmag] = 1u
alter @iinjn[acphase] = 0
ac dec 40 10k 10G
let idrive = i(vinjp) + i(vinjn)
let ti = -idrive / (idrive + 2u)
let tv = {$cm_reset_v}.tv
let tcm = (tv * ti - 1) / (tv + ti + 2)
let tcmdb = db(tcm)
let tcmph = 180 / pi * cph(tcm)
meas ac fc_cm_reset when tcmdb=0 fall=1
meas ac ph_cm_reset find tcmph at=fc_cm_reset
let pm_cm_reset_deg = 180 + ph_cm_reset
set pm_cm_reset_deg_value = $&pm_cm_reset_deg

let pm_low = $pm_amp_low_value
let pm_high = $pm_amp_high_value
let pm_amp_deg = pm_low
if pm_high < pm_low
  let pm_amp_deg = pm_high
end
let a0_low_end = $a0_up_value
let a0_high_end = $a0_down_value
let a0_swing_db = a0_low_end
if a0_high_end < a0_low_end
  let a0_swing_db = a0_high_end
end
echo "pm_amp_deg = $&pm_amp_deg"
echo "pm_amp_low_deg = $pm_amp_low_value"
echo "pm_amp_high_deg = $pm_amp_high_value"
echo "pm_reset_deg = $pm_reset_deg_value"
echo "pm_cm_amp_deg = $pm_cm_amp_deg_value"
echo "pm_cm_reset_deg = $pm_cm_reset_deg_value"
echo "fc_low_mhz = $fc_low_value"
echo "a0_db = $a0_db_value"
echo "a0_swing_db = $&a0_swing_db"
echo "charge_kept_low_pct = $kept_low_dc_value"
echo "charge_kept_high_pct = $kept_high_dc_value"
echo "fold_mv = $fold_mv_value"
echo "x_mv = $x_mv_value"
echo "out_cm_amp_mv = $out_cm_amp_mv_value"
echo "in_cm_reset_mv = $in_cm_reset_mv_value"
echo "cf_low_ff = $cf_low_value"
echo "cf_high_ff = $cf_high_value"
.endc

.end
