* The cells of bench dnl
* dac
.subckt dac thr1 thr2 ref vdd vss
.ends dac
