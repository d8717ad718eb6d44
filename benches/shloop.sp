aquaslope shloop: shaper loop gains, shaping and in reset

vdd vdd 0 {vdd}
.include $ROOT/spice/shaper.spice

xbias ibias_ota ibias_sh ibias_c1 ibias_c2 vcm_rst vcm_amp vcm_sh vdd 0 bias
xload ibias_ota ibias_ota 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* The CSA's outputs, held at its amplifying level. Buffered, because the CSA drives R1 and the
* bias cell's vcm_amp only serves as its reference.
ecsap csa_p 0 vcm_amp 0 1
ecsan csa_n 0 vcm_amp 0 1

* shaper OTA and network apart, with Middlebrook injection between them
xota gate2 gate1 oa_p oa_n vcm_sh ibias_sh vdd 0 ota_shaper
vinjp oa_p outp dc 0 ac 0
vinjn oa_n outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
iinjcm 0 xota.cm dc 0 ac 0
xnetwork csa_p csa_n outp outn gate1 gate2 shr ibias_sh vdd 0 shaper_network

* both comparators load the outputs, armed
rref vdd ref 28k
rrefb ref 0 12k
rthr vdd thr 27.6k
rthrb thr 0 12.2k
xcomparator1 outp outn thr ref clr clr q1 ibias_c1 vdd 0 comparator
xcomparator2 outp outn thr ref clr clr q2 ibias_c2 vdd 0 comparator
* Their floating inputs get a DC path through 1 GOhm, as in the enc bench. Without it the
* operating point converged only through the transient fallback.
rdc1p xcomparator1.inp ref 1G
rdc1n xcomparator1.inn thr 1G
rdc2p xcomparator2.inp ref 1G
rdc2n xcomparator2.inn thr 1G
xq1 q1b q1 vdd 0 sg13g2_inv_1
xq2 q2b q2 vdd 0 sg13g2_inv_1
vclr clr 0 0
vshr shr 0 0

.control
* The default DC iteration limit left some operating points to the transient fallback.
option itl1=1000
op
let supply = v(vdd)
set supply_value = $&supply
let gate_cm_mv = 1000 * (v(gate1) + v(gate2)) / 2
set gate_cm_shaping_mv = $&gate_cm_mv
let tail_margin_mv = 1000 * (supply - v(xota.tail) - @n.xota.xmpt.nsg13_lv_pmos[vdss])
set tail_margin_mv_value = $&tail_margin_mv
let offset_mv = 1000 * (v(outp) - v(outn))
set offset_mv_value = $&offset_mv

* shaping
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 10k 10G
let tv = -(v(oa_p) - v(oa_n)) / (v(outp) - v(outn))
set shaping_v = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1u
alter @iinjn[acmag] = 1u
alter @iinjn[acphase] = 180
ac dec 40 10k 10G
let idrive = i(vinjp) - i(vinjn)
let ti = -idrive / (idrive + 2u)
let tv = {$shaping_v}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_amp when tdb=0 fall=1
meas ac ph_amp find tph at=fc_amp
let pm_amp_deg = 180 + ph_amp
set pm_amp_deg_value = $&pm_amp_deg
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @iinjcm[acmag] = 1u
ac dec 40 10k 10G
let tcm = -0.5 * (v(oa_p) + v(oa_n)) / 2 / v(xota.cm)
let tcmdb = db(tcm)
let tcmph = 180 / pi * cph(tcm)
meas ac fc_cm when tcmdb=0 fall=1
meas ac ph_cm find tcmph at=fc_cm
let pm_cm_deg = 180 + ph_cm
set pm_cm_deg_value = $&pm_cm_deg
alter @iinjcm[acmag] = 0

* reset, C2 and R2 shorted
alter vshr dc = $supply_value
op
let gate_cm_mv = 1000 * (v(gate1) + v(gate2)) / 2
set gate_cm_reset_mv = $&gate_cm_mv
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
meas ac fc_reset when tdb=0 fall=1
meas ac ph_reset find tph at=fc_reset
let pm_reset_deg = 180 + ph_reset
set pm_reset_deg_value = $&pm_reset_deg

echo "pm_amp_deg = $pm_amp_deg_value"
echo "pm_reset_deg = $pm_reset_deg_value"
echo "pm_cm_deg = $pm_cm_deg_value"
echo "gate_cm_shaping_mv = $gate_cm_shaping_mv"
echo "gate_cm_reset_mv = $gate_cm_reset_mv"
echo "tail_margin_mv = $tail_margin_mv_value"
echo "offset_mv = $offset_mv_value"
.endc

.end
