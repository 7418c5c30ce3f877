maktrip core range on supply steps
vsup supply 0 pwl(0 0 3.3u 3.3 60u 3.3 60.9u 2.4 100u 2.4 101.2u 3.6 140u 3.6 140.3u 3.3 180u 3.3)
rsup supply vddio 10
vcore core 0 1.8
rcore core vccd 10
rrange range vddio 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vddio 1k
xdut vddio 0 vccd range trim0 trim1 trim2 trim3 rst_n maktrip
cload rst_n 0 1p
.control
save v(vddio) v(rst_n) v(xdut.rail_ok) v(xdut.good) v(xdut.done) v(xdut.above) v(xdut.vref) v(xdut.pbias) v(xdut.tap_core)
tran 0.05u 180u 0 0.2u
wrdata steps.txt v(vddio) v(rst_n) v(xdut.rail_ok) v(xdut.good) v(xdut.done) v(xdut.above) v(xdut.vref) v(xdut.pbias) v(xdut.tap_core)
.endc
.end
