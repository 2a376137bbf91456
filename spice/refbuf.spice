* refbuf: bias and core, the follower's top level
.subckt refbuf vdd vss vin vfb vout
xb vdd vss nb pb nc pc bias
xc vdd vss vin vfb vout vout nb pb nc pc core
.ends
