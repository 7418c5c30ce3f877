* maktrip through a slow VDDIO power cycle
* VDDIO falls to 0 V over tfall, stays at 0 V for thold and ramps back over trise.
* The VDDIO-range macro runs from 3.3 V, the core-range macro from the corner's supply.
.param tfall=3.3u thold=100u trise=3.3u
.param t1='80u+tfall' t2='80u+tfall+thold' t3='80u+tfall+thold+trise' tend='80u+tfall+thold+trise+150u'
* hand the stop time to the control section
.csparam tend='tend'

vio supply_io 0 pwl(0 0 10u 3.3 80u 3.3 {t1} 0 {t2} 0 {t3} 3.3 {tend} 3.3)
rio supply_io vddio_io 10
vcr supply_core 0 pwl(0 0 10u {vdd} 80u {vdd} {t1} 0 {t2} 0 {t3} {vdd} {tend} {vdd})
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
save v(vddio_io) v(rst_io) v(xio.vref) v(xio.pbias) v(xio.xbg.o1) v(xio.xbg.xstart.armed) v(xio.xbg.xstart.kick_n) v(xio.xbg.xstart.collapse) v(xio.xbg.xstart.xcollapse.peak) v(xio.xrst.collapse) v(xio.xrst.ready) v(xio.good) v(xio.done) v(xio.rail_ok) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.pbias) v(xcore.xbg.xstart.armed) v(xcore.xbg.xstart.collapse) v(xcore.good) v(xcore.done)
echo "slow_power_cycle: transient"
let tstop = $&tend
let tmax = (tend - 80u)/4000
if tmax < 0.2u
  let tmax = 0.2u
end
tran 0.05u $&tstop 0 $&tmax
wrdata slow_power_cycle.txt v(vddio_io) v(rst_io) v(xio.vref) v(xio.pbias) v(xio.xbg.o1) v(xio.xbg.xstart.armed) v(xio.xbg.xstart.kick_n) v(xio.xbg.xstart.collapse) v(xio.xbg.xstart.xcollapse.peak) v(xio.xrst.collapse) v(xio.xrst.ready) v(xio.good) v(xio.done) v(xio.rail_ok) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.pbias) v(xcore.xbg.xstart.armed) v(xcore.xbg.xstart.collapse) v(xcore.good) v(xcore.done)
let tlate = tend - 20u
meas tran vref_io_end avg v(xio.vref) from=$&tlate to=$&tend
meas tran vref_core_end avg v(xcore.vref) from=$&tlate to=$&tend
meas tran rst_io_end avg v(rst_io) from=$&tlate to=$&tend
meas tran rst_core_end avg v(rst_core) from=$&tlate to=$&tend
meas tran collapse_io_max max v(xio.xbg.xstart.collapse) from=80u to=$&tend
meas tran armed_io_min min v(xio.xbg.xstart.armed) from=80u to=$&tend
.endc
.end
