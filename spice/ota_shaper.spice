* Shaper OTA: two-stage Miller OTA with CMFB, sized for a low input offset

.subckt ota_shaper inp inn outp outn vcm ibias vdd vss

* bias from the 10 uA reference
xmnb ibias ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnb2 vbp ibias vss vss sg13_lv_nmos w=12.5u l=1u ng=5 as=2.75p ad=2.75p ps=17.2u pd=17.2u       ; 50 uA into the PMOS diode
xmpb vbp vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u          ; 10 um unit fingers as in the OTA
xmpf vbf vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmnf vbf vbf vss vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u           ; 20 uA, the fixed loads mirror it 2.5 times

* input pair and tail
xmpt tail vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u         ; 133 uA
xmp1 x1 inp tail vdd sg13_lv_pmos w=120u l=1u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123u           ; 120 um2 for 0.28 mV pair sigma
xmp2 x2 inn tail vdd sg13_lv_pmos w=120u l=1u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123u

* NMOS load, a fixed part and a part set by the CMFB
* Both are long and in strong inversion, so their mismatch reaches the input divided by 2.4
* and 6. The CMFB part is kept small and shorter, so vcmfb stays fast.
xmnl1 x1 vbf vss vss sg13_lv_nmos w=50u l=10u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u            ; 50 uA
xmnl2 x2 vbf vss vss sg13_lv_nmos w=50u l=10u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xmn3 x1 vcmfb vss vss sg13_lv_nmos w=12u l=6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u          ; 22 uA, two thirds of the CMFB diode
xmn4 x2 vcmfb vss vss sg13_lv_nmos w=12u l=6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* second stage
xmn5 outp x1 vss vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u           ; 0.29 mA, slews 1.5 pF at 0.19 V/ns
xmn6 outn x2 vss vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xmp7 outp vbp vdd vdd sg13_lv_pmos w=150u l=0.5u ng=15 as=30p ad=30p ps=166u pd=166u
xmp8 outn vbp vdd vdd sg13_lv_pmos w=150u l=0.5u ng=15 as=30p ad=30p ps=166u pd=166u

* Miller compensation
* Rz near 1.5 k gives the best reset margin. Above that the OTA's gain flattens beyond 90 MHz,
* which raises the loop gain there and adds noise at the output.
xrz1 x1 z1 vss rppd w=2u l=11.5u b=0                  ; 1.5 k, about four times 1/gm5
xcc1 z1 outp cap_cmim w=25.8u l=25.8u                 ; 1 pF
xrz2 x2 z2 vss rppd w=2u l=11.5u b=0
xcc2 z2 outn cap_cmim w=25.8u l=25.8u

* CMFB sense and reference, halved for the PMOS pair
xrs1 outp cm vss rppd w=0.5u l=192u b=0               ; 100 k
xrs2 outn cm vss rppd w=0.5u l=192u b=0
xrsd cm vss vss rppd w=0.5u l=96u b=0                 ; 50 k
xcs1 outp cm cap_cmim w=5.1u l=5.1u
xcs2 outn cm cap_cmim w=5.1u l=5.1u
xrrt vcm ref vss rppd w=0.5u l=192u b=0
xrrb ref vss vss rppd w=0.5u l=192u b=0
xcrt vcm ref cap_cmim w=5.1u l=5.1u
xcrb ref vss cap_cmim w=1.5u l=1.5u

* CMFB amplifier
xmpct1 sa vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u         ; 33 uA, a quarter of the tail's fingers
xmpct2 sb vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xrdeg sa sb vss rppd w=0.5u l=3.85u b=0               ; 2 k
xmpc vcmfb cm sa vdd sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmpr dump ref sb vdd sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmnd vcmfb vcmfb vss vss sg13_lv_nmos w=18u l=6u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
xmnd2 dump dump vss vss sg13_lv_nmos w=18u l=6u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u

* wire loads
xw1 x1 vss cparasitic c=10f
xw2 x2 vss cparasitic c=10f
xw3 outp vss cparasitic c=30f
xw4 outn vss cparasitic c=30f

.ends ota_shaper
