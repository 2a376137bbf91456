* refbuf4: four followers on one bias
.subckt refbuf4 vdd vss vin1 vfb1 vout1 vin2 vfb2 vout2 vin3 vfb3 vout3 vin4 vfb4 vout4
xb vdd vss nb pb nc pc bias

* one core a channel, each repeated rather than multiplied, with cmo on its own output
xc1 vdd vss vin1 vfb1 vout1 vout1 nb pb nc pc core
xc2 vdd vss vin2 vfb2 vout2 vout2 nb pb nc pc core
xc3 vdd vss vin3 vfb3 vout3 vout3 nb pb nc pc core
xc4 vdd vss vin4 vfb4 vout4 vout4 nb pb nc pc core
.ends
