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
* A source follower sets each shift, so it rests on matched thresholds and not on matched
* currents, draws no current from the summing node and also holds while shr is closed.
* The network no longer uses ibias.
xmsf1 drain1 sum1 gate1 vss sg13_lv_nmos w=300u l=1u ng=30 as=60p ad=57p ps=332u pd=311.4u      ; weak inversion, 300 um2 for 0.32 mV pair sigma
xmsf2 drain2 sum2 gate2 vss sg13_lv_nmos w=300u l=1u ng=30 as=60p ad=57p ps=332u pd=311.4u
xrsk1 gate1 vss vss rppd w=4u l=92.3u b=0             ; 6 k, 50 uA at tt, wide for 0.1% matching
xrsk2 gate2 vss vss rppd w=4u l=92.3u b=0

* Each drain sits one PMOS gate-source voltage under vdd. In reset, with the summing node at the
* output, a state with both outputs near vdd and the gates above the input pair's range would
* otherwise be stable. The diode keeps the gates low enough there for the pair to conduct.
xmsd1 drain1 drain1 vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u     ; about 0.1 V above the pair's source-gate voltage
xmsd2 drain2 drain2 vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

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
