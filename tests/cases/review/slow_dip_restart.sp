* maktrip after a slow VDDIO dip to 1.0 V
* VDDIO falls at 1 V/us to 1.0 V, stays there for 20 us and returns at 1 V/us.
* The VDDIO-range macro runs from 3.3 V, the core-range macro from the corner's supply.
.param bottom=1.0
vio supply_io 0 pwl(0 0 10u 3.3 80u 3.3 82.3u {bottom} 102.3u {bottom} 104.6u 3.3 400u 3.3)
rio supply_io vddio_io 10
vcr supply_core 0 pwl(0 0 10u {vdd} 80u {vdd} '80u+(vdd-bottom)*1u' {bottom} '100u+(vdd-bottom)*1u' {bottom} '100u+2*(vdd-bottom)*1u' {vdd} 400u {vdd})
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
save v(vddio_io) v(rst_io) v(xio.vref) v(xio.pbias) v(xio.xbg.xstart.armed) v(xio.xbg.xstart.collapse) v(xio.xbg.xstart.xcollapse.peak) v(xio.xrst.collapse) v(xio.xrst.ready) v(xio.good) v(xio.done) v(xio.rail_ok) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.pbias) v(xcore.xbg.xstart.armed) v(xcore.xbg.xstart.collapse) v(xcore.good) v(xcore.done)
echo "slow_dip_restart: transient"
tran 0.05u 400u 0 0.2u
wrdata slow_dip_restart.txt v(vddio_io) v(rst_io) v(xio.vref) v(xio.pbias) v(xio.xbg.xstart.armed) v(xio.xbg.xstart.collapse) v(xio.xbg.xstart.xcollapse.peak) v(xio.xrst.collapse) v(xio.xrst.ready) v(xio.good) v(xio.done) v(xio.rail_ok) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.pbias) v(xcore.xbg.xstart.armed) v(xcore.xbg.xstart.collapse) v(xcore.good) v(xcore.done)
meas tran vref_io_end avg v(xio.vref) from=380u to=400u
meas tran vref_core_end avg v(xcore.vref) from=380u to=400u
meas tran rst_io_end avg v(rst_io) from=380u to=400u
meas tran rst_core_end avg v(rst_core) from=380u to=400u
meas tran collapse_io_max max v(xio.xbg.xstart.collapse) from=80u to=110u
meas tran armed_io_min min v(xio.xbg.xstart.armed) from=80u to=110u
.endc
.end
