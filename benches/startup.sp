aquaslope startup: supply ramped from zero in 1 us, then a 4 fC hit

vdd vdd 0 pwl(0 0 1u {vdd})
.param t_rst_release=1.1u
.include $ROOT/benches/channel.inc

* detector capacitance, 20 pF unless a row sets it
.param cdet=20p
cdet det 0 {cdet}
.include $ROOT/benches/serial_idle.inc

.param t_hit=1.3u q_hit=4f
idet 0 det pwl(0 0 {t_hit} 0 {t_hit + 1n} {0.4 * q_hit / 1n} {t_hit + 5n} 0)

* A second bias cell on a steady supply gives the operating-point current. A standalone op
* would stop the sequencer's cosimulation, so it is taken from the transient's first point.
* Both sides read the shaper's output, because the drawn OTA's devices have no names.
vsteady steady 0 {vdd}
xreplica replica_ota replica_sh replica_c1 replica_c2 replica_rst replica_amp replica_sh_cm steady 0 bias
vreplica replica_sh replica_load 0
xrl1 replica_ota replica_ota 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrl2 replica_load replica_load 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrl3 replica_c1 replica_c1 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrl4 replica_c2 replica_c2 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

.save v(q1) v(q2) v(ready) v(timediff) v(valid) v(vdd) i(vreplica) @n.xchannel.xshaper.xota.xmnb.nsg13_lv_nmos[ids]

.control
* A 0.3 ns step limit, as in every channel bench: the 4 fC TimeDIFF of the hit bench at tt
* comes within 6 ps of its value with a 0.1 ns limit.
tran 0.3n 1.55u
meas tran ibias_op find i(vreplica) at=0
meas tran ibias_late find @n.xchannel.xshaper.xota.xmnb.nsg13_lv_nmos[ids] at=1.25u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(q1) v(q2) v(ready) v(timediff) v(valid)
meas tran supply find v(vdd) at=1.25u
echo "vdd $&supply" > schedule.txt
echo "hit 1.3e-6 4e-15" >> schedule.txt
echo "ibias_op $&ibias_op" >> schedule.txt
echo "ibias_late $&ibias_late" >> schedule.txt
echo "ibias_sized 10e-6" >> schedule.txt
.endc

.end
