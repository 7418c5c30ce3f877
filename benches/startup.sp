maktrip bandgap start-up
.include ../cells/bandgap.spice
.include ../cells/maktrip.spice

* three macros: a 1 us ramp, a 1 ms ramp, and a 1 us dip to 0.5 V
vfast supplyfast 0 pwl(0 0 1u 0 2u {vdd})
rfast supplyfast vddfast 10
vslow supplyslow 0 pwl(0 0 1u 0 1001u {vdd})
rslow supplyslow vddslow 10
vdip supplydip 0 pwl(0 {vdd} 100u {vdd} 100.1u 0.5 101.1u 0.5 101.2u {vdd})
rdip supplydip vdddip 10
vcore core 0 {vccd}
rcore core vccd 10

* straps: VDDIO range, default code 1000
rrangefast rangefast 0 1k
rtrim3fast trim3fast vddfast 1k
rrangeslow rangeslow 0 1k
rtrim3slow trim3slow vddslow 1k
rrangedip rangedip 0 1k
rtrim3dip trim3dip vdddip 1k
rtrimlow trimlow 0 1k

xfast vddfast 0 vccd rangefast trimlow trimlow trimlow trim3fast rstfast maktrip
xslow vddslow 0 vccd rangeslow trimlow trimlow trimlow trim3slow rstslow maktrip
xdip vdddip 0 vccd rangedip trimlow trimlow trimlow trim3dip rstdip maktrip
cloadfast rstfast 0 1p
cloadslow rstslow 0 1p
cloaddip rstdip 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(xfast.vref) v(xslow.vref) v(xdip.vref)
tran 0.05u 1200u 0 1u
wrdata startup.txt v(xfast.vref) v(xslow.vref) v(xdip.vref)
.endc
.end
