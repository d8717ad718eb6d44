aquaslope tail_recovery: lowest charge of the low range on a tube's tail, against the same charge before it

* The supply ramps up from zero, so every run starts from the power-up path. The bias settles
* within 100 ns of the ramp, and rst_n is released 100 ns after that.
vdd vdd 0 pwl(0 0 200n {vdd})
.param t_rst_release=300n
.include $ROOT/benches/channel.inc

* detector capacitance, 20 pF unless a row sets it
.param cdet=20p
cdet det 0 {cdet}
.include $ROOT/benches/serial_tube_low.inc

* Tube hit as in the tail bench, after the reference hit's reset and dead time
.param tube_t_hit=2u tube_t0=5n tube_q=40f
.param tube_i0={tube_q / (0.5n + tube_t0 * ln(1 + 19n / tube_t0))}
.include $ROOT/benches/tube.inc

* reference hit, then the same charge probe_delay after the tube's leading edge
.param q_probe=4f t_reference=500n probe_delay=1u t_probe={tube_t_hit + probe_delay}
iprobe 0 det pwl(0 0 {t_reference} 0 {t_reference + 1n} {0.4 * q_probe / 1n} {t_reference + 5n} 0
+ {t_probe} 0 {t_probe + 1n} {0.4 * q_probe / 1n} {t_probe + 5n} 0)

.csparam tube_charge={tube_q} probe_charge={q_probe} probe_time={t_probe} t_stop={t_probe + 1.5u}

.save v(q1) v(q2) v(ready) v(timediff) v(valid) v(vdd) v(xchannel.shaper_p) v(xchannel.shaper_n)

.control
* A 0.5 ns step limit: this bench times TimeDIFF, but the 4 fC TimeDIFF of the hit bench comes
* within 6 ps of its value with a 0.1 ns limit, and a limit above 0.57 ns lets a rejected step
* reach back past the logic's 0.5 ns output delay.
tran 0.5n $&t_stop
let shaper_diff = v(xchannel.shaper_p) - v(xchannel.shaper_n)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(q1) v(q2) v(ready) v(timediff) v(valid) shaper_diff
meas tran supply find v(vdd) at=400n
echo "vdd $&supply" > schedule.txt
echo "hit 500e-9 $&probe_charge" >> schedule.txt
echo "hit 2e-6 $&tube_charge" >> schedule.txt
echo "hit $&probe_time $&probe_charge" >> schedule.txt
.endc

.end
