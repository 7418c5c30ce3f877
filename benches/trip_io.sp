maktrip trip, VDDIO range
.include ../cells/bandgap.spice
.include ../cells/maktrip.spice

* VDDIO: power up, settle, then 1 mV/us down through the trip and back up
vsup supply 0 pwl(0 0 10u 2.95 60u 2.95 70u 2.85 370u 2.55 720u 2.90)
rsup supply vddio 10
vcore core 0 {vccd}
rcore core vccd 10

* straps: VDDIO range, default code 1000
rrange range 0 1k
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
tran 0.1u 720u 0 0.5u
wrdata trip.txt v(vddio) v(vccd) v(rst_n) v(xdut.rail_ok)
.endc
.end
