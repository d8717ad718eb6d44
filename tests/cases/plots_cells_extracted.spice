* The cells of bench loop
* ota, extracted by Magic
.subckt ota inp inn outp outn vcm cm cc ibias vdd vss
.ends ota
* bias
.subckt bias ibias vdd vss
.ends bias
