* aquaslope channel: bias, CSA, test-pulse injection, shaper, threshold DAC and two comparators

.subckt channel in dummy rng code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 cc nul fb shr clamp clr q1 q2 strobe vcal
+ vdd vss

xbias ibias_ota ibias_sh ibias_c1 ibias_c2 vcm_rst vcm_amp vcm_sh vdd vss bias

* the detector drives the inverting input, so a positive charge drives the shaper output positive
xcsa dummy in csa_p csa_n rng nul fb cc vcm_rst vcm_amp ibias_ota vdd vss csa
xtestpulse in dummy strobe vcal vdd vss testpulse
xshaper csa_p csa_n shaper_p shaper_n shr vcm_sh ibias_sh vdd vss shaper

xdac code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 thr1 thr2 ref vdd vss dac
xcomparator1 shaper_p shaper_n thr1 ref clamp clr q1 ibias_c1 vdd vss comparator
xcomparator2 shaper_p shaper_n thr2 ref clamp clr q2 ibias_c2 vdd vss comparator

* wire loads
xw1 csa_p vss cparasitic c=50f
xw2 csa_n vss cparasitic c=50f
xw3 shaper_p vss cparasitic c=80f
xw4 shaper_n vss cparasitic c=80f
xw5 thr1 vss cparasitic c=40f
xw6 thr2 vss cparasitic c=40f
xw7 ref vss cparasitic c=60f

.ends channel
