* maktrip held in a deep brown-out
* VDDIO falls from its level to bottom at 1 V per perv, stays there for 300 us
* and returns at the same rate. The VDDIO-range macro runs from 3.3 V, the core-range macro
* from the corner's supply, with vccd at 1.80 V.
.param bottom=1.3 perv=1u
.param t1='80u+(3.3-bottom)*perv' t2='380u+(3.3-bottom)*perv' t3='380u+2*(3.3-bottom)*perv'
.param c1='80u+(vdd-bottom)*perv' c2='380u+(vdd-bottom)*perv' c3='380u+2*(vdd-bottom)*perv'
vio supply_io 0 pwl(0 0 10u 3.3 80u 3.3 {t1} {bottom} {t2} {bottom} {t3} 3.3 500u 3.3)
rio supply_io vddio_io 10
vcr supply_core 0 pwl(0 0 10u {vdd} 80u {vdd} {c1} {bottom} {c2} {bottom} {c3} {vdd} 500u {vdd})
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
save v(vddio_io) v(rst_io) v(xio.vref) v(xio.pbias) v(xio.above) v(xio.rail_low) v(xio.xdg.filter) v(xio.xrst.hold) v(xio.xrst.ready) v(xio.good) v(xio.done) v(xio.rail_ok) v(xio.xbg.xstart.collapse) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.good) v(xcore.done) v(xcore.rail_ok) v(xcore.xrst.hold)
echo "brownout_hold: transient"
tran 0.05u 500u 0 0.2u
wrdata brownout_hold.txt v(vddio_io) v(rst_io) v(xio.vref) v(xio.pbias) v(xio.above) v(xio.rail_low) v(xio.xdg.filter) v(xio.xrst.hold) v(xio.xrst.ready) v(xio.good) v(xio.done) v(xio.rail_ok) v(xio.xbg.xstart.collapse) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.good) v(xcore.done) v(xcore.rail_ok) v(xcore.xrst.hold)
let level_io = v(rst_io)/max(v(vddio_io), 0.1)
let level_core = v(rst_core)/max(v(vddio_core), 0.1)
meas tran io_level_end_of_hold avg level_io from=350u to=380u
meas tran core_level_end_of_hold avg level_core from=350u to=380u
meas tran io_asserted when level_io=0.2 fall=1 from=80u to=400u
meas tran core_asserted when level_core=0.2 fall=1 from=80u to=400u
.endc
.end
