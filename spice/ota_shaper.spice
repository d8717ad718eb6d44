* Shaper OTA: the preamplifier OTA scaled to a tenth of its first stage, fixed compensation

.subckt ota_shaper inp inn outp outn vcm ibias vdd vss

* bias from the 10 uA reference
xmnb ibias ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnb2 vbp ibias vss vss sg13_lv_nmos w=12.5u l=1u ng=5 as=2.75p ad=2.75p ps=17.2u pd=17.2u       ; 50 uA into the PMOS diode
xmpb vbp vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u          ; 10 um unit fingers as in the OTA
xmpcb vbnc vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmncb vbnc vbnc ncb vss sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrcb ncb vss vss rppd w=0.5u l=19u b=0

* input pair and tail
xmpt tail vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u         ; 133 uA
xmp1 x1 inp tail vdd sg13_lv_pmos w=80u l=0.5u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u         ; gm 1 mS sets 200 MHz with 0.8 pF
xmp2 x2 inn tail vdd sg13_lv_pmos w=80u l=0.5u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u

* cascoded NMOS load, wholly set by the CMFB
xmnc1 x1 vbnc s1 vss sg13_lv_nmos w=16u l=0.3u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmnc2 x2 vbnc s2 vss sg13_lv_nmos w=16u l=0.3u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmn3 s1 vcmfb vss vss sg13_lv_nmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u        ; 67 uA, twice the CMFB diode
xmn4 s2 vcmfb vss vss sg13_lv_nmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u

* second stage
xmn5 outp x1 vss vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u           ; 0.3 mA, slews 1.5 pF at 0.2 V/ns
xmn6 outn x2 vss vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xmp7 outp vbp vdd vdd sg13_lv_pmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u
xmp8 outn vbp vdd vdd sg13_lv_pmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u

* Miller compensation
xrz1 x1 z1 vss rppd w=2u l=2.5u b=0                   ; about 1/gm5
xcc1 z1 outp cap_cmim w=23u l=23u                     ; 0.8 pF
xrz2 x2 z2 vss rppd w=2u l=2.5u b=0
xcc2 z2 outn cap_cmim w=23u l=23u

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
xmndc vcmfb vbnc nd vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmnd nd vcmfb vss vss sg13_lv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmndc2 dump vbnc nd2 vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmnd2 nd2 dump vss vss sg13_lv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* wire loads
xw1 x1 vss cparasitic c=10f
xw2 x2 vss cparasitic c=10f
xw3 outp vss cparasitic c=30f
xw4 outn vss cparasitic c=30f

.ends ota_shaper
