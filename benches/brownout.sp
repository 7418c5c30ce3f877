maktrip brown-out response
.include ../cells/bandgap.spice
.include ../cells/maktrip.spice

* VDDIO: power up, release, then 3.3 V to 2.4 V at 1 V/us and hold
vsup supply 0 pwl(0 0 10u 3.3 70u 3.3 70.9u 2.4 130u 2.4)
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
save v(vddio) v(rst_n)
tran 0.02u 130u 0 0.2u
wrdata brownout.txt v(vddio) v(rst_n)
.endc
.end
