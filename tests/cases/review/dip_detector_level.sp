* Dip detector firing level on a slow VDDIO fall
* Core range, vccd at 1.80 V. VDDIO powers up to top, holds, then falls at 10 mV/us
* to 1.0 V, so starved shows the static level at which the detector fires.
.param top=3.3 rate=0.01
vsup supply 0 pwl(0 0 10u {top} 60u {top} {60u+(top-1.0)/rate*1u} 1.0 300u 1.0)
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
save v(vddio) v(rst_n) v(xdut.vref) v(xdut.pbias) v(xdut.good) v(xdut.xsg.fast) v(xdut.xsg.starved) v(xdut.xsg.under) v(xdut.xsg.bad)
echo "dip_detector_level: transient"
tran 0.05u 300u 0 0.2u
wrdata dip_detector_level.txt v(vddio) v(rst_n) v(xdut.vref) v(xdut.pbias) v(xdut.good) v(xdut.xsg.fast) v(xdut.xsg.starved) v(xdut.xsg.under) v(xdut.xsg.bad)
meas tran fast_at_top find v(xdut.xsg.fast) at=59u
meas tran starved_at_top find v(xdut.xsg.starved) at=59u
meas tran fire_v find v(vddio) when v(xdut.xsg.starved)=1.0 rise=1 from=60u
meas tran under_v find v(vddio) when v(xdut.xsg.under)=1.0 rise=1 from=60u
meas tran bad_v find v(vddio) when v(xdut.xsg.bad)=1.0 rise=1 from=60u
meas tran good_low_v find v(vddio) when v(xdut.good)=1.0 fall=1 from=60u
.endc
.end
