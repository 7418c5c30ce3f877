* Collapse detectors on fast in-range VDDIO falls
* Core range, vccd at 1.80 V. VDDIO powers up to 3.6 V, then falls to 2.4 V and
* returns in 10 ns five times, 40 us apart. Every copy of the detector is probed.
vsup supply 0 pwl(0 0 10u 3.6 80u 3.6 80.01u 2.4 100u 2.4 100.01u 3.6
+ 120u 3.6 120.01u 2.4 140u 2.4 140.01u 3.6 160u 3.6 160.01u 2.4 180u 2.4 180.01u 3.6
+ 200u 3.6 200.01u 2.4 220u 2.4 220.01u 3.6 240u 3.6 240.01u 2.4 260u 2.4 260.01u 3.6 300u 3.6)
rsup supply vddio 10
vcore core 0 1.8
rcore core vccd 10

* straps, core range, default code 1000
rrange range vddio 1k
rtrim3 trim3 vddio 1k
rtrimlow trimlow 0 1k
xdut vddio 0 vccd range trimlow trimlow trimlow trim3 rst_n maktrip
cload rst_n 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vddio) v(rst_n) v(xdut.vref) v(xdut.xbg.xstart.collapse) v(xdut.xsg.collapse) v(xdut.xdg.collapse) v(xdut.xtmr.collapse) v(xdut.xrst.collapse) v(xdut.xrst.ready) v(xdut.xbg.xstart.armed)
echo "fast_fall_detector: transient"
tran 0.01u 300u 0 0.1u
wrdata fast_fall_detector.txt v(vddio) v(rst_n) v(xdut.vref) v(xdut.xbg.xstart.collapse) v(xdut.xsg.collapse) v(xdut.xdg.collapse) v(xdut.xtmr.collapse) v(xdut.xrst.collapse) v(xdut.xrst.ready) v(xdut.xbg.xstart.armed)
let level = v(rst_n)/max(v(vddio), 0.1)
meas tran collapse_start max v(xdut.xbg.xstart.collapse) from=75u to=300u
meas tran collapse_good max v(xdut.xsg.collapse) from=75u to=300u
meas tran collapse_deglitch max v(xdut.xdg.collapse) from=75u to=300u
meas tran collapse_timer max v(xdut.xtmr.collapse) from=75u to=300u
meas tran collapse_reset max v(xdut.xrst.collapse) from=75u to=300u
meas tran ready_min min v(xdut.xrst.ready) from=75u to=300u
meas tran armed_min min v(xdut.xbg.xstart.armed) from=75u to=300u
meas tran level_min min level from=75u to=300u
meas tran vref_max max v(xdut.vref) from=75u to=300u
meas tran vref_min min v(xdut.vref) from=75u to=300u
.endc
.end
