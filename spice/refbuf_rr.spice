* refbuf_rr: bias, steering reference and rail-to-rail core, the follower's top level
.subckt refbuf_rr vdd vss vin vfb vout
xb vdd vss nb pb nc pc bias
xs vdd vss nb vsw swbias
xc vdd vss vin vfb vout vout nb pb nc pc vsw core_rr
.ends
