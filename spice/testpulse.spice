* Test-pulse injection onto the CSA inputs

.subckt testpulse in dummy strobe vcal vdd vss

xinv strobeb strobe vdd vss sg13g2_inv_1

* detector side, plate moved from vss to vcal while strobe is high
* The charge is cinj times vcal. cinj is a cap_cmim like Cf, so their ratio holds over the
* passive corners while the absolute charge carries the MIM's spread.
* The plate is driven through 12 kOhm, so the charge arrives with a time constant of about 1.2 ns,
* like a detector pulse (1 ns rise, 4 ns fall behind 50 ohm and 20 pF). A bare switch delivers it
* in well under 1 ns, and 30 kOhm made a 10 fC pulse's TimeDIFF 4.3% longer than a hit's (tt).
xcinj in plate cap_cmim w=8.16u l=8.16u               ; 100 fF, 4 to 100 fC for vcal of 40 mV to 1 V
xrinj plate drive vss rppd w=0.5u l=23u b=0           ; 12 k
xmvn drive strobe vcal vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvp drive strobeb vcal vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgn drive strobeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dummy side, the same capacitor and switches held at vss
* It keeps both inputs at one capacitance and one junction load.
xcinjd dummy plated cap_cmim w=8.16u l=8.16u
xrinjd plated drived vss rppd w=0.5u l=23u b=0
xmvnd drived vss vcal vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvpd drived vdd vcal vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgnd drived vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xw1 plate vss cparasitic c=10f
xw2 plated vss cparasitic c=10f

.ends testpulse
