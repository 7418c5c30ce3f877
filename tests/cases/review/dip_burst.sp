* maktrip on a burst of short VDDIO dips
* Ten dips to the level bottom, held for hold with 10 ns edges, every 0.5 us.
* The VDDIO-range macro runs from 3.3 V, the core-range macro from the corner's supply.
.param bottom=1.3 edge=10n hold=40n
vio supply_io 0 pwl(0 0 10u 3.3 80.000u 3.3 {80.000u+edge} {bottom} {80.000u+edge+hold} {bottom} {80.000u+2*edge+hold} 3.3 80.500u 3.3 {80.500u+edge} {bottom} {80.500u+edge+hold} {bottom} {80.500u+2*edge+hold} 3.3 81.000u 3.3 {81.000u+edge} {bottom} {81.000u+edge+hold} {bottom} {81.000u+2*edge+hold} 3.3 81.500u 3.3 {81.500u+edge} {bottom} {81.500u+edge+hold} {bottom} {81.500u+2*edge+hold} 3.3 82.000u 3.3 {82.000u+edge} {bottom} {82.000u+edge+hold} {bottom} {82.000u+2*edge+hold} 3.3 82.500u 3.3 {82.500u+edge} {bottom} {82.500u+edge+hold} {bottom} {82.500u+2*edge+hold} 3.3 83.000u 3.3 {83.000u+edge} {bottom} {83.000u+edge+hold} {bottom} {83.000u+2*edge+hold} 3.3 83.500u 3.3 {83.500u+edge} {bottom} {83.500u+edge+hold} {bottom} {83.500u+2*edge+hold} 3.3 84.000u 3.3 {84.000u+edge} {bottom} {84.000u+edge+hold} {bottom} {84.000u+2*edge+hold} 3.3 84.500u 3.3 {84.500u+edge} {bottom} {84.500u+edge+hold} {bottom} {84.500u+2*edge+hold} 3.3 140u 3.3)
rio supply_io vddio_io 10
vcr supply_core 0 pwl(0 0 10u {vdd} 80.000u {vdd} {80.000u+edge} {bottom} {80.000u+edge+hold} {bottom} {80.000u+2*edge+hold} {vdd} 80.500u {vdd} {80.500u+edge} {bottom} {80.500u+edge+hold} {bottom} {80.500u+2*edge+hold} {vdd} 81.000u {vdd} {81.000u+edge} {bottom} {81.000u+edge+hold} {bottom} {81.000u+2*edge+hold} {vdd} 81.500u {vdd} {81.500u+edge} {bottom} {81.500u+edge+hold} {bottom} {81.500u+2*edge+hold} {vdd} 82.000u {vdd} {82.000u+edge} {bottom} {82.000u+edge+hold} {bottom} {82.000u+2*edge+hold} {vdd} 82.500u {vdd} {82.500u+edge} {bottom} {82.500u+edge+hold} {bottom} {82.500u+2*edge+hold} {vdd} 83.000u {vdd} {83.000u+edge} {bottom} {83.000u+edge+hold} {bottom} {83.000u+2*edge+hold} {vdd} 83.500u {vdd} {83.500u+edge} {bottom} {83.500u+edge+hold} {bottom} {83.500u+2*edge+hold} {vdd} 84.000u {vdd} {84.000u+edge} {bottom} {84.000u+edge+hold} {bottom} {84.000u+2*edge+hold} {vdd} 84.500u {vdd} {84.500u+edge} {bottom} {84.500u+edge+hold} {bottom} {84.500u+2*edge+hold} {vdd} 140u {vdd})
rcr supply_core vddio_core 10
vcore core 0 1.8
rcore core vccd 10

* straps, default code 1000
rrange_io range_io 0 1k
rrange_core range_core vddio_core 1k
rtrim3_io trim3_io vddio_io 1k
rtrim3_core trim3_core vddio_core 1k
rtrimlow trimlow 0 1k
xio vddio_io 0 vccd range_io trimlow trimlow trimlow trim3_io rst_io maktrip
xcore vddio_core 0 vccd range_core trimlow trimlow trimlow trim3_core rst_core maktrip
cload_io rst_io 0 1p
cload_core rst_core 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vddio_io) v(rst_io) v(xio.vref) v(xio.good) v(xio.done) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.good) v(xcore.done)
echo "dip_burst: transient"
tran 0.01u 140u 0 0.1u
wrdata dip_burst.txt v(vddio_io) v(rst_io) v(xio.vref) v(xio.good) v(xio.done) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.good) v(xcore.done)
.endc
.end
