aquaslope tpcompare: a test pulse against a detector hit of the same charge, low range

* The supply ramps up from zero, so every run starts from the power-up path. The bias settles
* within 100 ns of the ramp, and rst_n is released 100 ns after that.
vdd vdd 0 pwl(0 0 200n {vdd})
.param t_rst_release=300n
.include $ROOT/benches/channel.inc

* detector capacitance, 20 pF unless a row sets it
.param cdet=20p
cdet det 0 {cdet}

* tp set through the serial interface, the request driven here
.include $ROOT/benches/serial_tp.inc

* The first hit after power-up stores THR1 high, so the detector hit compared is the second.
* The test charge is C_inj times vcal, 100 fF times 0.1 V.
.param q_hit=10f t_hit1=550n t_hit2=800n t_request=1050n
.param vcal=0.1
idet 0 det pwl(0 0 {t_hit1} 0 {t_hit1 + 1n} {0.4 * q_hit / 1n} {t_hit1 + 5n} 0
+ {t_hit2} 0 {t_hit2 + 1n} {0.4 * q_hit / 1n} {t_hit2 + 5n} 0)
vtp_request tp_request 0 pwl(0 0 {t_request} 0 {t_request + 0.2n} {vdd})

.save v(q1) v(q2) v(ready) v(timediff) v(valid) v(clamp) v(strobe) v(vdd) v(xchannel.shaper_p)
+ v(xchannel.shaper_n)

.control
* A 0.3 ns step limit, as in every channel bench.
tran 0.3n 1.3u
let shaper_diff = v(xchannel.shaper_p) - v(xchannel.shaper_n)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(q1) v(q2) v(ready) v(timediff) v(valid) v(clamp) v(strobe) shaper_diff
meas tran supply find v(vdd) at=400n
echo "vdd $&supply" > schedule.txt
echo "hit 550e-9 10e-15" >> schedule.txt
echo "hit 800e-9 10e-15" >> schedule.txt
echo "hit 1050e-9 10e-15" >> schedule.txt
.endc

.end
