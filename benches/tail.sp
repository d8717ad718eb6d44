aquaslope tail: false hits from a drift tube's ion tail, low range

* The supply ramps up from zero, so every run starts from the power-up path. The bias settles
* within 100 ns of the ramp, and rst_n is released 100 ns after that.
vdd vdd 0 pwl(0 0 200n {vdd})
.param t_rst_release=300n
.include $ROOT/benches/channel.inc

* detector capacitance, 20 pF unless a row sets it
.param cdet=20p
cdet det 0 {cdet}
.include $ROOT/benches/serial_tube_low.inc

* Tube hit after ready, 1 ns rise to i0 and then i0 / (1 + t / t0) with t0 = 5 ns. i0 is set
* so that the charge within 20 ns of the leading edge is the range's top charge (40 fC, i0 near
* 4.8 uA). The whole tail holds about 3.9 times that charge by 3 us.
.param tube_t_hit=500n tube_t0=5n tube_q=40f
.param tube_i0={tube_q / (0.5n + tube_t0 * ln(1 + 19n / tube_t0))}
.include $ROOT/benches/tube.inc

.csparam tube_charge={tube_q}

.save v(q1) v(q2) v(ready) v(timediff) v(valid) v(clamp) v(vdd)
+ v(xchannel.shaper_p) v(xchannel.shaper_n) v(xchannel.csa_p) v(xchannel.csa_n)

.control
* A 0.5 ns step limit, coarser than the 0.3 ns of the TimeDIFF benches, because this bench counts
* hits and does not time them. A limit above about 0.57 ns is not used, because a rejected step
* can then reach back past the logic's 0.5 ns output delay and the cosimulation reports a time
* reversal.
tran 0.5n 3.5u
let shaper_diff = v(xchannel.shaper_p) - v(xchannel.shaper_n)
let csa_diff = v(xchannel.csa_p) - v(xchannel.csa_n)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(q1) v(q2) v(ready) v(timediff) v(valid) v(clamp) shaper_diff csa_diff
meas tran supply find v(vdd) at=400n
echo "vdd $&supply" > schedule.txt
echo "hit 500e-9 $&tube_charge" >> schedule.txt
.endc

.end
