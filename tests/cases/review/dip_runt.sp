* maktrip on VDDIO dips near the dip detector's shortest catch
* Dips to the level bottom with 10 ns edges, held for l1 to l6, 60 us apart.
* The VDDIO-range macro runs from 3.3 V, the core-range macro from the corner's supply.
.param bottom=1.3 edge=10n l1=40n l2=50n l3=60n l4=70n l5=80n l6=90n
.param s1=80u s2=140u s3=200u s4=260u s5=320u s6=380u
vio supply_io 0 pwl(0 0 10u 3.3
+ {s1} 3.3 {s1+edge} {bottom} {s1+edge+l1} {bottom} {s1+2*edge+l1} 3.3
+ {s2} 3.3 {s2+edge} {bottom} {s2+edge+l2} {bottom} {s2+2*edge+l2} 3.3
+ {s3} 3.3 {s3+edge} {bottom} {s3+edge+l3} {bottom} {s3+2*edge+l3} 3.3
+ {s4} 3.3 {s4+edge} {bottom} {s4+edge+l4} {bottom} {s4+2*edge+l4} 3.3
+ {s5} 3.3 {s5+edge} {bottom} {s5+edge+l5} {bottom} {s5+2*edge+l5} 3.3
+ {s6} 3.3 {s6+edge} {bottom} {s6+edge+l6} {bottom} {s6+2*edge+l6} 3.3 440u 3.3)
rio supply_io vddio_io 10
vcr supply_core 0 pwl(0 0 10u {vdd}
+ {s1} {vdd} {s1+edge} {bottom} {s1+edge+l1} {bottom} {s1+2*edge+l1} {vdd}
+ {s2} {vdd} {s2+edge} {bottom} {s2+edge+l2} {bottom} {s2+2*edge+l2} {vdd}
+ {s3} {vdd} {s3+edge} {bottom} {s3+edge+l3} {bottom} {s3+2*edge+l3} {vdd}
+ {s4} {vdd} {s4+edge} {bottom} {s4+edge+l4} {bottom} {s4+2*edge+l4} {vdd}
+ {s5} {vdd} {s5+edge} {bottom} {s5+edge+l5} {bottom} {s5+2*edge+l5} {vdd}
+ {s6} {vdd} {s6+edge} {bottom} {s6+edge+l6} {bottom} {s6+2*edge+l6} {vdd} 440u {vdd})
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
save v(vddio_io) v(rst_io) v(xio.vref) v(xio.good) v(xio.done) v(xio.xsg.starved) v(xio.xtmr.ramp) v(xio.xtmr.charged_n) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.good) v(xcore.done) v(xcore.xsg.starved) v(xcore.xtmr.ramp) v(xcore.xtmr.charged_n)
echo "dip_runt: transient"
tran 0.01u 440u 0 0.1u
wrdata dip_runt.txt v(vddio_io) v(rst_io) v(xio.vref) v(xio.good) v(xio.done) v(xio.xsg.starved) v(xio.xtmr.ramp) v(xio.xtmr.charged_n) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.good) v(xcore.done) v(xcore.xsg.starved) v(xcore.xtmr.ramp) v(xcore.xtmr.charged_n)
.endc
.end
