sequencer cosimulation with kit-cell comparator latches

vdd vdd 0 {vdd}
.param t_rst_release=20n

.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/serial_idle.inc

* Comparator latches, set by the bench and cleared by clr
xlatch1_q q1 clr q1_b vdd 0 sg13g2_nor2_1
xlatch1_b q1_b set1 q1 vdd 0 sg13g2_nor2_1
xlatch2_q q2 clr q2_b vdd 0 sg13g2_nor2_1
xlatch2_b q2_b set2 q2 vdd 0 sg13g2_nor2_1

* A hit 10 ns long after ready, inside the 4-cycle window, then a lone q1 that times out
vset1 set1_src 0 pwl(0 0 200n 0 200.1n {vdd} 202n {vdd} 202.1n 0 400n 0 400.1n {vdd} 402n {vdd} 402.1n 0)
vset2 set2_src 0 pwl(0 0 210n 0 210.1n {vdd} 212n {vdd} 212.1n 0)
rset1 set1_src set1 1k
rset2 set2_src set2 1k

.tran 50p 650n

.meas tran t_ready when v(ready)={vdd / 2} rise=1
.meas tran ready_ns param='(t_ready - t_rst_release - 50p) * 1e9'

.meas tran t_q1 when v(q1)={vdd / 2} rise=1
.meas tran t_q2 when v(q2)={vdd / 2} rise=1
.meas tran hit_ns param='(t_q2 - t_q1) * 1e9'

.meas tran t_td_rise when v(timediff)={vdd / 2} rise=1
.meas tran t_td_fall when v(timediff)={vdd / 2} fall=1
.meas tran td_ns param='(t_td_fall - t_td_rise) * 1e9'

.meas tran t_timeout_rise when v(timediff)={vdd / 2} rise=2
.meas tran t_timeout_fall when v(timediff)={vdd / 2} fall=2
.meas tran timeout_ns param='(t_timeout_fall - t_timeout_rise) * 1e9'

* valid is read where the reset after each hit closes the clamps. clamp rises twice before
* that, into the reset position at the start and again at the power-on reset's null.
.meas tran v_valid_first find v(valid) when v(clamp)={vdd / 2} rise=3
.meas tran v_valid_second find v(valid) when v(clamp)={vdd / 2} rise=4
.meas tran valid_first param='v_valid_first > vdd / 2 ? 1 : 0'
.meas tran valid_second param='v_valid_second > vdd / 2 ? 1 : 0'

.end
