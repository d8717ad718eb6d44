* Constant-gm current reference, mirror outputs and common-mode divider

.subckt bias ibias_ota ibias_sh ibias_c1 ibias_c2 vcm_rst vcm_amp vcm_sh vdd vss

* beta multiplier core
* Without xmc1 and xmc2 the drain of xmn2 follows vdd, and its DIBL moved the current by 12% over
* the supply range. The sheet spread of rsil (6.0 to 8.0 Ohm/sq) is left as the main corner spread.
xmn1 nbias nbias vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u      ; weak inversion at 5 uA, so the current is about UT ln 4 over xrs
xmn2 ndeg nbias nsrc vss sg13_lv_nmos w=320u l=1u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u    ; four units of xmn1
xrs nsrc vss vss rsil w=0.5u l=588u b=0                                                           ; 8.1 kOhm of rsil, whose +3100 ppm/K cancels the PTAT rise of UT
xmc1 ncas ncas nbias vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u       ; holds the drain of xmn2 at that of xmn1
xmc2 pbias ncas ndeg vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmp3 ncas pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; unit finger of every mirror, 1 um long to keep pbias light
xmp4 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up
* The latch draws no current once the core runs. xmpt then holds t at vdd, s low and xmnk off.
xmpt t pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; core copy, outdrives xmnt
xmnt t s vss vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u           ; weak hold of t until the core runs
xct t vss cap_cmim w=10u l=10u                                                                   ; keeps t low while the supply ramps
xmpi s t vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmni s t vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnk pbias s vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; kick of a few uA into the PMOS diode

* 10 uA outputs, two units each
xmpo1 ibias_ota pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpo2 ibias_sh pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpo3 ibias_c1 pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpo4 ibias_c2 pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* common-mode divider, 36 kOhm in all
xrd1 vdd vcm_sh vss rppd w=1u l=69.4u b=0
xrd2 vcm_sh vcm_amp vss rppd w=1u l=5.30u b=0
xrd3 vcm_amp vcm_rst vss rppd w=1u l=35.88u b=0
xrd4 vcm_rst vss vss rppd w=1u l=27.65u b=0                    ; vcm_rst at 0.2 vdd, so the OTA tail keeps its headroom in reset at ss_cold
xcd1 vcm_rst vss cap_cmim w=36.5u l=36.5u                                                       ; 2 pF
xcd2 vcm_amp vss cap_cmim w=36.5u l=36.5u
xcd3 vcm_sh vss cap_cmim w=36.5u l=36.5u

* wire loads
xw1 ibias_ota vss cparasitic c=20f
xw2 ibias_sh vss cparasitic c=20f
xw3 ibias_c1 vss cparasitic c=20f
xw4 ibias_c2 vss cparasitic c=20f
xw5 vcm_rst vss cparasitic c=20f
xw6 vcm_amp vss cparasitic c=20f
xw7 vcm_sh vss cparasitic c=20f
xw8 pbias vss cparasitic c=20f

.ends bias
