* maktrip on VDDIO interruptions shorter than 0.1 us
* Interruptions to the level bottom with 5 ns edges, held for 2, 10, 20, 50 and 100 ns, 100 us apart.
* The VDDIO-range macro runs from 3.3 V, the core-range macro from the corner's supply.
.param bottom=0 edge=5n l1=2n l2=10n l3=20n l4=50n l5=100n
.param s1=80u s2=180u s3=280u s4=380u s5=480u
vio supply_io 0 pwl(0 0 10u 3.3
+ {s1} 3.3 {s1+edge} {bottom} {s1+edge+l1} {bottom} {s1+2*edge+l1} 3.3
+ {s2} 3.3 {s2+edge} {bottom} {s2+edge+l2} {bottom} {s2+2*edge+l2} 3.3
+ {s3} 3.3 {s3+edge} {bottom} {s3+edge+l3} {bottom} {s3+2*edge+l3} 3.3
+ {s4} 3.3 {s4+edge} {bottom} {s4+edge+l4} {bottom} {s4+2*edge+l4} 3.3
+ {s5} 3.3 {s5+edge} {bottom} {s5+edge+l5} {bottom} {s5+2*edge+l5} 3.3 580u 3.3)
rio supply_io vddio_io 10
vcr supply_core 0 pwl(0 0 10u {vdd}
+ {s1} {vdd} {s1+edge} {bottom} {s1+edge+l1} {bottom} {s1+2*edge+l1} {vdd}
+ {s2} {vdd} {s2+edge} {bottom} {s2+edge+l2} {bottom} {s2+2*edge+l2} {vdd}
+ {s3} {vdd} {s3+edge} {bottom} {s3+edge+l3} {bottom} {s3+2*edge+l3} {vdd}
+ {s4} {vdd} {s4+edge} {bottom} {s4+edge+l4} {bottom} {s4+2*edge+l4} {vdd}
+ {s5} {vdd} {s5+edge} {bottom} {s5+edge+l5} {bottom} {s5+2*edge+l5} {vdd} 580u {vdd})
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
save v(vddio_io) v(rst_io) v(xio.vref) v(xio.pbias) v(xio.xbg.xstart.collapse) v(xio.xrst.collapse) v(xio.xrst.ready) v(xio.good) v(xio.done) v(xio.rail_ok) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.xbg.xstart.collapse) v(xcore.xrst.collapse) v(xcore.good) v(xcore.done) v(xcore.rail_ok)
echo "short_interruptions: transient"
tran 0.02u 580u 0 0.1u
wrdata short_interruptions.txt v(vddio_io) v(rst_io) v(xio.vref) v(xio.pbias) v(xio.xbg.xstart.collapse) v(xio.xrst.collapse) v(xio.xrst.ready) v(xio.good) v(xio.done) v(xio.rail_ok) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.xbg.xstart.collapse) v(xcore.xrst.collapse) v(xcore.good) v(xcore.done) v(xcore.rail_ok)
.endc
.end
