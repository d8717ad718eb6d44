* Charge-sensitive preamplifier: OTA with its feedback network

.subckt csa inp inn outp outn rng nul fb cc vcm_rst vcm_amp ibias vdd vss
xota inp inn outp outn vcm cm cc ibias vdd vss ota
xnetwork inp inn outp outn rng nul fb vcm_rst vcm_amp vcm cm vdd vss csa_network
.ends csa

* The loop benches break the differential loop between these two halves.
.subckt csa_network inp inn outp outn rng nul fb vcm_rst vcm_amp vcm cm vdd vss

* drivers
xinvfb fbb fb vdd vss sg13g2_inv_1
xinvrng rngb rng vdd vss sg13g2_inv_1

* low range feedback, always in
xcf1 outp inn cap_cmim w=7.25u l=7.25u                ; 80 fF
xcf2 outn inp cap_cmim w=7.25u l=7.25u

* high range adds 120 fF; its free plate is parked at vcm_rst in the low range
xch1 inn kh1 cap_cmim w=8.9u l=8.9u                   ; 120 fF
xmrn1 kh1 rng outp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrp1 kh1 rngb outp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrk1 kh1 rngb vcm_rst vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xch2 inp kh2 cap_cmim w=8.9u l=8.9u
xmrn2 kh2 rng outn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrp2 kh2 rngb outn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrk2 kh2 rngb vcm_rst vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* feedback switches, each a T with the middle held at vcm_rst while open
* The inner half is half as wide as the outer, because its channel charge lands on the input and
* its mismatch stays there as a step.
* An open switch leaks several nA from the output into the input at ff_hot, and the mismatch of
* that leakage ramps the shaper output by tens of mV per us. With the middle at vcm_rst the inner
* half sees almost no drain-source voltage, so it leaks almost nothing.
xmfo1 outp fb mid1 vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmfi1 mid1 fb inn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmfg1 mid1 fbb vcm_rst vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfo2 outn fb mid2 vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmfi2 mid2 fb inp vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmfg2 mid2 fbb vcm_rst vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* null switch, and the pull of both inputs to vcm_rst
* The pull keeps the OTA out of its second stable state (inputs and outputs at vdd). It acts
* only while fb is open: with fb closed it would tie the OTA's outputs to its own CMFB
* reference, and the CMFB's offset would then drag vcm_rst up without end.
xinvnul nulb nul vdd vss sg13g2_inv_1
xnorpull pull nulb fb vdd vss sg13g2_nor2_1
xmnul inp nul inn vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpull1 inn pull vcm_rst vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpull2 inp pull vcm_rst vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CMFB reference follows fb
xmvr vcm fb vcm_rst vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvan vcm fbb vcm_amp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvap vcm fb vcm_amp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CMFB sense, half the output common mode
xrs1 outp cm vss rppd w=0.5u l=192u b=0               ; 100 k
xrs2 outn cm vss rppd w=0.5u l=192u b=0
xrsd cm vss vss rppd w=0.5u l=96u b=0                 ; 50 k
xcs1 outp cm cap_cmim w=5.1u l=5.1u                   ; speed-up, the OTA's CMFB gate is the bottom plate
xcs2 outn cm cap_cmim w=5.1u l=5.1u

* wire loads
xw1 inp vss cparasitic c=50f
xw2 inn vss cparasitic c=50f
xw3 outp vss cparasitic c=40f
xw4 outn vss cparasitic c=40f
xw5 vcm vss cparasitic c=20f

.ends csa_network
