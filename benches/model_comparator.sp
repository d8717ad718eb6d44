aquaslope model_comparator: trip levels and delays of both comparators on ramps of seven slopes

* Run by the model bench, which puts the corner's header and cells ahead of this deck and sets
* tap1, tap2 and ref_level from the model_dac run.
vdd vdd 0 {vdd}
xbias ibias_ota ibias_sh ibias_c1 ibias_c2 vcm_rst vcm_amp vcm_sh vdd 0 bias
xload_ota ibias_ota ibias_ota 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xload_sh ibias_sh ibias_sh 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* DAC outputs with the string's source resistance
vref ref_source 0 {ref_level}
rref ref_source ref 3.5k
vthr1 thr1_source 0 {ref_level + tap1}
rthr1 thr1_source thr1 10k
vthr2 thr2_source 0 {ref_level + tap2}
rthr2 thr2_source thr2 10k
xw5 thr1 0 cparasitic c=40f
xw6 thr2 0 cparasitic c=40f
xw7 ref 0 cparasitic c=60f

* Each episode clears and clamps both comparators for 10 ns, releases them, and 5 ns later ramps
* the differential input at one slope, for 8 ns past 60 mV. The shaper's output resistance is
* taken as 200 Ohm a side.
.param gap=18.2n
.param start1=20n
.param slope1=1.5meg height1={min(0.06 + slope1 * 8n, 0.5)} end1={start1 + height1 / slope1} start2={end1 + gap}
.param slope2=3meg height2={min(0.06 + slope2 * 8n, 0.5)} end2={start2 + height2 / slope2} start3={end2 + gap}
.param slope3=6meg height3={min(0.06 + slope3 * 8n, 0.5)} end3={start3 + height3 / slope3} start4={end3 + gap}
.param slope4=12meg height4={min(0.06 + slope4 * 8n, 0.5)} end4={start4 + height4 / slope4} start5={end4 + gap}
.param slope5=25meg height5={min(0.06 + slope5 * 8n, 0.5)} end5={start5 + height5 / slope5} start6={end5 + gap}
.param slope6=50meg height6={min(0.06 + slope6 * 8n, 0.5)} end6={start6 + height6 / slope6} start7={end6 + gap}
.param slope7=100meg height7={min(0.06 + slope7 * 8n, 0.5)} end7={start7 + height7 / slope7}
vramp ramp 0 pwl(0 0
+ {start1} 0 {end1} {height1} {end1 + 3n} {height1} {end1 + 3.2n} 0
+ {start2} 0 {end2} {height2} {end2 + 3n} {height2} {end2 + 3.2n} 0
+ {start3} 0 {end3} {height3} {end3 + 3n} {height3} {end3 + 3.2n} 0
+ {start4} 0 {end4} {height4} {end4 + 3n} {height4} {end4 + 3.2n} 0
+ {start5} 0 {end5} {height5} {end5 + 3n} {height5} {end5 + 3.2n} 0
+ {start6} 0 {end6} {height6} {end6 + 3n} {height6} {end6 + 3.2n} 0
+ {start7} 0 {end7} {height7} {end7 + 3n} {height7} {end7 + 3.2n} 0)
esigp sigp_source vcm_sh ramp 0 0.5
esign sign_source vcm_sh ramp 0 -0.5
rsigp sigp_source sigp 200
rsign sign_source sign 200
xw3 sigp 0 cparasitic c=80f
xw4 sign 0 cparasitic c=80f
vclamp clamp 0 pwl(0 {vdd}
+ {start1 - 5n} {vdd} {start1 - 4.9n} 0 {end1 + 3n} 0 {end1 + 3.1n} {vdd}
+ {start2 - 5n} {vdd} {start2 - 4.9n} 0 {end2 + 3n} 0 {end2 + 3.1n} {vdd}
+ {start3 - 5n} {vdd} {start3 - 4.9n} 0 {end3 + 3n} 0 {end3 + 3.1n} {vdd}
+ {start4 - 5n} {vdd} {start4 - 4.9n} 0 {end4 + 3n} 0 {end4 + 3.1n} {vdd}
+ {start5 - 5n} {vdd} {start5 - 4.9n} 0 {end5 + 3n} 0 {end5 + 3.1n} {vdd}
+ {start6 - 5n} {vdd} {start6 - 4.9n} 0 {end6 + 3n} 0 {end6 + 3.1n} {vdd}
+ {start7 - 5n} {vdd} {start7 - 4.9n} 0 {end7 + 3n} 0 {end7 + 3.1n} {vdd})
xcomparator1 sigp sign thr1 ref clamp clamp q1 ibias_c1 vdd 0 comparator
xcomparator2 sigp sign thr2 ref clamp clamp q2 ibias_c2 vdd 0 comparator
xload1 q1b q1 vdd 0 sg13g2_inv_1
xload2 q2b q2 vdd 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames
tran 50p 290n
let ramp_diff = v(sigp) - v(sign)
wrdata comparator.txt ramp_diff v(clamp) v(q1) v(q2)
.endc

.end
