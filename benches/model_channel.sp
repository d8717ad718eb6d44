aquaslope model_channel: two 20 fC hits in the high range, the second the transistor figure the model is held to

* Run by the model bench, which puts the corner's header and cells ahead of this deck. The first
* hit only starts a reset, because the reset after power-up stores a threshold that is still
* settling. The second comes about 60 ns after that reset, as in steady operation.
vdd vdd 0 pwl(0 0 200n {vdd})
.param t_rst_release=300n
.include $ROOT/benches/channel.inc

* detector capacitance, 20 pF unless a row sets it
.param cdet=20p
cdet det 0 {cdet}
.include $ROOT/benches/serial_high.inc

.param t_first=490n t_hit=735n q_hit=20f
idet 0 det pwl(0 0 {t_first} 0 {t_first + 1n} {0.4 * q_hit / 1n} {t_first + 5n} 0
+ {t_hit} 0 {t_hit + 1n} {0.4 * q_hit / 1n} {t_hit + 5n} 0)

.save v(q1) v(q2) v(ready) v(timediff) v(xchannel.shaper_p) v(xchannel.shaper_n)

.control
tran 0.3n 765n
let shaper_diff = v(xchannel.shaper_p) - v(xchannel.shaper_n)
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(q1) v(q2) v(ready) v(timediff) shaper_diff
.endc

.end
