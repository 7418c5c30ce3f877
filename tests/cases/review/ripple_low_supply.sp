* Core range under VDDIO ripple at the corner's supply
* Core range, vccd at 1.70 V. VDDIO powers up to mean, and from 60 us carries a
* 200 mV peak-to-peak, 20 MHz square wave with 1 ns edges, through 10 ohm.
.param mean=3.3 ripple=0.2
vmean supply_mean 0 pwl(0 0 10u {mean})
vripple supply supply_mean pulse({-ripple/2} {ripple/2} 60u 1n 1n 24n 50n)
rsup supply vddio 10
vcore core 0 1.7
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
save v(vddio) v(rst_n) v(xdut.vref) v(xdut.good) v(xdut.xsg.fast) v(xdut.xsg.starved) v(xdut.xsg.under)
echo "ripple_low_supply: transient"
tran 0.5n 100u 0 1n
let level = v(rst_n)/max(v(vddio), 0.1)
meas tran released_before find level at=59u
meas tran level_min min level from=60u to=100u
meas tran good_min min v(xdut.good) from=60u to=100u
meas tran starved_max max v(xdut.xsg.starved) from=60u to=100u
meas tran fast_min min v(xdut.xsg.fast) from=60u to=100u
meas tran under_max max v(xdut.xsg.under) from=60u to=100u
meas tran vref_avg avg v(xdut.vref) from=90u to=100u
meas tran vref_before avg v(xdut.vref) from=50u to=59u
.endc
.end
