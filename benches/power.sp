aquaslope power: channel supply over 1 us with one 100 fC hit

* The supply ramps up from zero, so every run starts from the power-up path. The bias settles
* within 100 ns of the ramp, and rst_n is released 100 ns after that.
vdd vdd 0 pwl(0 0 200n {vdd})
.param t_rst_release=300n
.include $ROOT/benches/channel.inc

* detector capacitance, 20 pF unless a row sets it
.param cdet=20p
cdet det 0 {cdet}
.include $ROOT/benches/serial_high.inc

.param t_hit=700n q_hit=100f
idet 0 det pwl(0 0 {t_hit} 0 {t_hit + 1n} {0.4 * q_hit / 1n} {t_hit + 5n} 0)

.save v(vdd) i(vchannel)

* A 0.3 ns step limit, as in every channel bench: the 4 fC TimeDIFF of the hit bench at tt
* comes within 6 ps of its value with a 0.1 ns limit.
.tran 0.3n 1.45u
.meas tran ichannel avg i(vchannel) from=450n to=1.45u
.meas tran supply find v(vdd) at=450n
.meas tran power_mw param='ichannel * supply * 1e3'

.end
