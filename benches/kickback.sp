kickback: 20 pC comparator packets on the held reference
.param cload=10n vref=0.45 q=1
.include spice/refbuf.spice

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 {vref}
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf
cload vout esr {cload}
resr esr 0 50m

* packets: 0.4 mA for 50 ns, alternating sign every 5 us after 20 us of settling
ipos vout 0 pulse(0 {0.4m*q} 20u 5n 5n 45n 10u)
ineg vout 0 pulse(0 {-0.4m*q} 25u 5n 5n 45n 10u)

.control
set num_threads=1
save v(vout)
tran 2n 70u 0 10n
set wr_singlescale
set wr_vecnames
wrdata kickback.dat v(vout)
.endc
.end
