* Shaper: inverting single-pole low-pass, gain 1.5 and 15 ns, on the shaper OTA

.subckt shaper inp inn outp outn shr vcm ibias vdd vss
xota gate2 gate1 outp outn vcm ibias vdd vss ota_shaper
xnetwork inp inn outp outn gate1 gate2 shr ibias vdd vss shaper_network
.ends shaper

* The loop benches break the shaper loop between these two halves.
.subckt shaper_network inp inn outp outn gate1 gate2 shr ibias vdd vss

* input and feedback network
xr11 inp sum1 vss rppd w=1u l=154u b=0                ; R1 40 k
xr12 inn sum2 vss rppd w=1u l=154u b=0
xr21 outp sum1 vss rppd w=1u l=231u b=0               ; R2 60 k, gain 1.5
xr22 outn sum2 vss rppd w=1u l=231u b=0
xc21 outp sum1 cap_cmim w=12.9u l=12.9u               ; C2 0.25 pF, 15 ns with R2
xc22 outn sum2 cap_cmim w=12.9u l=12.9u

* level shift between each summing node and its OTA gate
* The 10 uA enters at the summing node and leaves at the gate, so it never flows in R1 or R2
* and the 0.28 V shift also holds while shr shorts C2.
xmlsd lsp ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; mirrors the OTA's 10 uA diode on ibias
xmlsp lsp lsp vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmlss1 sum1 lsp vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmlss2 sum2 lsp vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmlsk1 gate1 ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmlsk2 gate2 ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrls1 sum1 gate1 vss rppd w=0.5u l=54u b=0            ; 28 k
xrls2 sum2 gate2 vss rppd w=0.5u l=54u b=0
xcls1 sum1 gate1 cap_cmim w=25.8u l=25.8u             ; 1 pF bypass, five times the gate
xcls2 sum2 gate2 cap_cmim w=25.8u l=25.8u

* reset shorts C2 and R2
xinvshr shrb shr vdd vss sg13g2_inv_1
xmsn1 outp shr sum1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsp1 outp shrb sum1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsn2 outn shr sum2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsp2 outn shrb sum2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
xw1 sum1 vss cparasitic c=20f
xw2 sum2 vss cparasitic c=20f
xw3 outp vss cparasitic c=50f
xw4 outn vss cparasitic c=50f

.ends shaper_network
