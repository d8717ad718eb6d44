aquaslope hit: 4 fC then 40 fC in the low range, each measured by TimeDIFF

* The supply ramps up from zero, so every run starts from the power-up path. The bias settles
* within 100 ns of the ramp, and rst_n is released 100 ns after that.
vdd vdd 0 pwl(0 0 200n {vdd})
.param t_rst_release=300n
.include $ROOT/benches/channel.inc

* detector capacitance, 20 pF unless a row sets it
.param cdet=20p
cdet det 0 {cdet}
.include $ROOT/benches/serial_idle.inc

* hits of 1 ns rise and 4 ns fall, after ready
.param t_hit1=500n q_hit1=4f t_hit2=800n q_hit2=40f
idet 0 det pwl(0 0 {t_hit1} 0 {t_hit1 + 1n} {0.4 * q_hit1 / 1n} {t_hit1 + 5n} 0
+ {t_hit2} 0 {t_hit2 + 1n} {0.4 * q_hit2 / 1n} {t_hit2 + 5n} 0)

.save v(q1) v(q2) v(ready) v(timediff) v(valid) v(clamp) v(vdd) v(xchannel.shaper_p) v(xchannel.shaper_n)
+ v(xchannel.csa_p) v(xchannel.csa_n)

.control
* A 0.3 ns step limit, as in every channel bench: the 4 fC TimeDIFF of the hit bench at tt
* comes within 6 ps of its value with a 0.1 ns limit.
tran 0.3n 1.15u
let shaper_diff = v(xchannel.shaper_p) - v(xchannel.shaper_n)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(q1) v(q2) v(ready) v(timediff) v(valid) v(clamp) shaper_diff
let csa_diff = v(xchannel.csa_p) - v(xchannel.csa_n)
wrdata csa.txt csa_diff
meas tran supply find v(vdd) at=400n
echo "vdd $&supply" > schedule.txt
echo "hit 500e-9 4e-15" >> schedule.txt
echo "hit 800e-9 40e-15" >> schedule.txt
.endc

.end
