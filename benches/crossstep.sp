crossstep: a 200 mV step on channel 1 while the others hold their references
.include spice/refbuf4.spice
.param cload=10n

* supply and the four references: upper, lower, common mode and ramp start
vdd vdd 0 {vdd}
vsrc1 src1 0 pwl(0 0.45 20u 0.45 20.01u 0.65)
vsrc2 src2 0 0.2
vsrc3 src3 0 0.45
vsrc4 src4 0 0.7
rsrc1 src1 vin1 1k
rsrc2 src2 vin2 1k
rsrc3 src3 vin3 1k
rsrc4 src4 vin4 1k
xdut vdd 0 vin1 vout1 vout1 vin2 vout2 vout2 vin3 vout3 vout3 vin4 vout4 vout4 refbuf4

* each channel on its own decoupling capacitor
cload1 vout1 esr1 {cload}
resr1 esr1 0 50m
cload2 vout2 esr2 {cload}
resr2 esr2 0 50m
cload3 vout3 esr3 {cload}
resr3 esr3 0 50m
cload4 vout4 esr4 {cload}
resr4 esr4 0 50m


.control
set num_threads=1
save v(vout1) v(vout2) v(vout3) v(vout4)
tran 5n 50u 0 20n
set wr_singlescale
set wr_vecnames
wrdata crossstep.dat v(vout1) v(vout2) v(vout3) v(vout4)
.endc
.end
