aquaslope tdlow: TimeDIFF of six charges from 4 to 40 fC, low range

* The supply ramps up from zero, so every run starts from the power-up path. The bias settles
* within 100 ns of the ramp, and rst_n is released 100 ns after that.
vdd vdd 0 pwl(0 0 200n {vdd})
.param t_rst_release=300n
.include $ROOT/benches/channel.inc

* detector capacitance, 20 pF unless a row sets it
.param cdet=20p
cdet det 0 {cdet}
.include $ROOT/benches/serial_idle.inc

* six log-spaced charges, each after the channel is ready again: 162 ns after q2, which
* comes up to 40 ns after the smallest charge at ss_cold, so the gaps shrink with the charge
idet 0 det pwl(0 0
+ 500n 0 501n {0.4 * 4f / 1n} 505n 0
+ 740n 0 741n {0.4 * 6.34f / 1n} 745n 0
+ 960n 0 961n {0.4 * 10.05f / 1n} 965n 0
+ 1175n 0 1176n {0.4 * 15.92f / 1n} 1180n 0
+ 1385n 0 1386n {0.4 * 25.24f / 1n} 1390n 0
+ 1595n 0 1596n {0.4 * 40f / 1n} 1600n 0)

.save v(q1) v(q2) v(ready) v(timediff) v(valid) v(vdd)

.control
* A 0.3 ns step limit, as in every channel bench: the 4 fC TimeDIFF of the hit bench at tt
* comes within 6 ps of its value with a 0.1 ns limit.
tran 0.3n 1790n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(q1) v(q2) v(ready) v(timediff) v(valid)
meas tran supply find v(vdd) at=400n
echo "vdd $&supply" > schedule.txt
echo "hit 500e-9 4e-15" >> schedule.txt
echo "hit 740e-9 6.34e-15" >> schedule.txt
echo "hit 960e-9 10.05e-15" >> schedule.txt
echo "hit 1175e-9 15.92e-15" >> schedule.txt
echo "hit 1385e-9 25.24e-15" >> schedule.txt
echo "hit 1595e-9 40e-15" >> schedule.txt
.endc

.end
