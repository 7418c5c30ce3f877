* Core range on fast in-range VDDIO steps, release path probed
* Core range, vccd at 1.80 V. VDDIO powers up to 3.6 V, then falls to 2.4 V and
* returns in 10 ns five times, 40 us apart, while the release path is probed.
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
save v(vddio) v(rst_n) v(xdut.vref) v(xdut.good) v(xdut.done) v(xdut.rail_ok) v(xdut.above) v(xdut.xsg.starved) v(xdut.xsg.fast) v(xdut.xsg.bad) v(xdut.xsg.under) v(xdut.xsg.good_raw) v(xdut.tap_core) v(xdut.pbias)
echo "core_steps_probe: transient"
tran 0.01u 300u 0 0.1u
wrdata core_steps_probe.txt v(vddio) v(rst_n) v(xdut.vref) v(xdut.good) v(xdut.done) v(xdut.rail_ok) v(xdut.above) v(xdut.xsg.starved) v(xdut.xsg.fast) v(xdut.xsg.bad) v(xdut.xsg.under) v(xdut.xsg.good_raw) v(xdut.tap_core) v(xdut.pbias)
let level = v(rst_n)/max(v(vddio), 0.1)
meas tran level_min min level from=75u to=300u
meas tran good_min min v(xdut.good) from=75u to=300u
meas tran rail_ok_min min v(xdut.rail_ok) from=75u to=300u
meas tran starved_max max v(xdut.xsg.starved) from=75u to=300u
meas tran bad_max max v(xdut.xsg.bad) from=75u to=300u
.endc
.end
