* maktrip core range on fast supply steps
* power up to 2.4 V, then 2.4 to 3.6 V and back in 10 ns, and again in 100 ns
vsup supply 0 pwl(0 0 10u 2.4 80u 2.4 80.01u 3.6 110u 3.6 110.01u 2.4 140u 2.4 140.1u 3.6 170u 3.6 170.1u 2.4 200u 2.4)
rsup supply vddio 10
vcore core 0 1.8
rcore core vccd 10

* straps: core range, default code 1000
rrange range vddio 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vddio 1k
xdut vddio 0 vccd range trim0 trim1 trim2 trim3 rst_n maktrip
cload rst_n 0 1p

.control
save v(vddio) v(rst_n) v(xdut.vref) v(xdut.good) v(xdut.done) v(xdut.rail_ok) v(xdut.xbg.xstart.kick_n) v(xdut.xbg.xstart.want) v(xdut.xbg.o1)
echo "fast_steps: transient"
tran 0.02u 200u 0 0.05u
let level = v(rst_n)/max(v(vddio), 0.1)
meas tran released when level=0.8 rise=1
meas tran rst_min_level min level from=75u to=200u
meas tran vref_settled avg v(xdut.vref) from=75u to=80u
meas tran vref_max max v(xdut.vref) from=80u to=200u
meas tran vref_min min v(xdut.vref) from=80u to=200u
let released_us = released*1e6
let vref_peak_pct = 100*(vref_max/vref_settled - 1)
let vref_dip_pct = 100*(vref_min/vref_settled - 1)
print released_us rst_min_level vref_settled vref_peak_pct vref_dip_pct
wrdata steps.txt v(vddio) v(rst_n) v(xdut.vref) v(xdut.good) v(xdut.done) v(xdut.rail_ok) v(xdut.xbg.xstart.kick_n) v(xdut.xbg.xstart.want) v(xdut.xbg.o1)
.endc
.end
