maktrip trip, core range
.include ../cells/bandgap.spice
.include ../cells/maktrip.spice

* vccd: settle, then 1 mV/us down through the trip and back up, VDDIO steady
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vddio 10
vcore core 0 pwl(0 1.80 60u 1.80 70u 1.75 320u 1.50 570u 1.75)
rcore core vccd 10

* straps: core range, default code 1000
rrange range vddio 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vddio 1k

xdut vddio 0 vccd range trim0 trim1 trim2 trim3 rst_n maktrip
cload rst_n 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vddio) v(vccd) v(rst_n) v(xdut.rail_ok)
tran 0.1u 570u 0 0.5u
wrdata trip.txt v(vddio) v(vccd) v(rst_n) v(xdut.rail_ok)
.endc
.end
