maktrip supply current
.include ../cells/bandgap.spice
.include ../cells/maktrip.spice

* one macro a range, each on its own VDDIO source
vsupio supplyio 0 pwl(0 0 10u {vdd})
rsupio supplyio vddio_io 10
vsupcore supplycore 0 pwl(0 0 10u {vdd})
rsupcore supplycore vddio_core 10
vcore core 0 {vccd}
rcore core vccd 10

* straps: default code 1000
rrangeio rangeio 0 1k
rrangecore rangecore vddio_core 1k
rtrim0io trim0io 0 1k
rtrim1io trim1io 0 1k
rtrim2io trim2io 0 1k
rtrim3io trim3io vddio_io 1k
rtrim0core trim0core 0 1k
rtrim1core trim1core 0 1k
rtrim2core trim2core 0 1k
rtrim3core trim3core vddio_core 1k

xio vddio_io 0 vccd rangeio trim0io trim1io trim2io trim3io rstio maktrip
xcore vddio_core 0 vccd rangecore trim0core trim1core trim2core trim3core rstcore maktrip
cloadio rstio 0 1p
cloadcore rstcore 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vddio_io) v(vddio_core) v(rstio) v(rstcore) i(vsupio) i(vsupcore)
tran 0.05u 100u 0 0.2u
wrdata supply.txt v(vddio_io) v(vddio_core) v(rstio) v(rstcore) i(vsupio) i(vsupcore)
.endc
.end
