aquaslope otaloop: the OTA alone in the reset loop, differential loop gain with the reset compensation in

vdd vdd 0 {vdd}

* OTA, with Middlebrook injection between its outputs and the loop
xota inp inn oa_p oa_n vcm cm cc ibias vdd 0 ota
vinjp oa_p outp dc 0 ac 0
vinjn oa_n outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* bias, reset common mode at 0.2 VDD, reset compensation in
ibias vdd ibias dc 10u
rvcm_top vdd vcm 40k
rvcm_bottom vcm 0 10k
vcc cc 0 {vdd}
vfb fb 0 {vdd}
vfbb fbb 0 0

* feedback switches as in the CSA, closed
xmfo1 outp fb mid1 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmfi1 mid1 fb inn 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmfg1 mid1 fbb vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfo2 outn fb mid2 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmfi2 mid2 fb inp 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmfg2 mid2 fbb vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* detector on the inverting input, dummy on the other
rdet det inn 50
cdet det 0 20p
rdummy dum inp 50
cdummy dum 0 20p

* CMFB sense network of the CSA
xrs1 outp cm 0 rppd w=0.5u l=192u b=0
xrs2 outn cm 0 rppd w=0.5u l=192u b=0
xrsd cm 0 0 rppd w=0.5u l=96u b=0
xcs1 outp cm cap_cmim w=5.1u l=5.1u
xcs2 outn cm cap_cmim w=5.1u l=5.1u

* The reset loop has a second stable state with inputs and outputs near vdd and the pair off,
* which a plain operating point falls into. Bench inductors hold each input at vcm plus or minus
* half the output difference, so the OTA keeps its own offset, and the 100 kOhm leaves the
* common mode to the CMFB through the closed switches. The soft clamps take the second state
* away and carry under 0.1 nA near the working point.
ehold1 hold1 vcm outp outn 0.5
rhold1 hold1 lh1 100k
lhold1 lh1 inn 1G
ehold2 hold2 vcm outn outp 0.5
rhold2 hold2 lh2 100k
lhold2 lh2 inp 1G
bclamp1 inn 0 i = 0.1 * 0.01 * ln(1 + exp((v(inn) - 0.5) / 0.01))
bclamp2 inp 0 i = 0.1 * 0.01 * ln(1 + exp((v(inp) - 0.5) / 0.01))

.control
op
let in_cm_mv = 1000 * (v(inp) + v(inn)) / 2
set in_cm_mv_value = $&in_cm_mv
let out_cm_mv = 1000 * (v(oa_p) + v(oa_n)) / 2
set out_cm_mv_value = $&out_cm_mv

* voltage injection, then current injection, both differential
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 10k 10G
let tv = -(v(oa_p) - v(oa_n)) / (v(outp) - v(outn))
set reset_v = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1u
alter @iinjn[acmag] = 1u
alter @iinjn[acphase] = 180
ac dec 40 10k 10G
let idrive = i(vinjp) - i(vinjn)
let ti = -idrive / (idrive + 2u)
let tv = {$reset_v}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_reset when tdb=0 fall=1
meas ac ph_reset find tph at=fc_reset
meas ac t0_db find tdb at=10k
let pm_reset_deg = 180 + ph_reset
set pm_reset_value = $&pm_reset_deg
let fc_reset_mhz = fc_reset / 1e6
set fc_reset_value = $&fc_reset_mhz
set t0_value = $&t0_db

echo "pm_reset_deg = $pm_reset_value"
echo "fc_reset_mhz = $fc_reset_value"
echo "loop_gain_db = $t0_value"
echo "in_cm_mv = $in_cm_mv_value"
echo "out_cm_mv = $out_cm_mv_value"
.endc

.end
