quiescent: output stage current at mid-range
.include spice/refbuf.spice
.param cload=10n

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 0.45
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf
cload vout esr {cload}
resr esr 0 50m

* Save the drain currents alone with alli. savecurrents would add the current of every resistor and
* capacitor and write each drain current twice. remzerovec drops the source, gate and bulk currents that
* alli names but never fills, because wrdata refuses an empty vector.
.control
set num_threads=1
save alli

* start the record 1 us early, because its first point falls just after tstart and the mean needs one at 50 us
tran 10n 60u 49u 100n
remzerovec
set wr_singlescale
set wr_vecnames
wrdata quiescent.dat all
.endc
.end
