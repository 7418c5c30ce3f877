* bandgap start-up on supply ramps and a dip
vgnd vss 0 0

* a 1 us ramp, a 1 ms ramp, and a 1 us dip to 0.5 V
vfast vddfast 0 pwl(0 0 1u 0 2u {vdd})
vslow vddslow 0 pwl(0 0 1u 0 1001u {vdd})
vdip vdddip 0 pwl(0 {vdd} 1100u {vdd} 1100.1u 0.5 1101.1u 0.5 1101.2u {vdd})

* default code 1000
vlow low 0 0
xfast vddfast vss low low low vddfast vref_fast pbias_fast bandgap
xslow vddslow vss low low low vddslow vref_slow pbias_slow bandgap
xdip vdddip vss low low low vdddip vref_dip pbias_dip bandgap

* six W=2 L=10 users on each pbias, as the other blocks load it
xufast0 vddfast pbias_fast vddfast vddfast sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58
xuslow0 vddslow pbias_slow vddslow vddslow sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58
xudip0 vdddip pbias_dip vdddip vdddip sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58
cvfast vref_fast 0 0.5p
cvslow vref_slow 0 0.5p
cvdip vref_dip 0 0.5p

.control
save v(vref_fast) v(vref_slow) v(vref_dip)
echo "bandgap_startup: transient"
tran 0.1u 1200u 0 0.5u
meas tran final_fast avg v(vref_fast) from=1000u to=1090u
meas tran final_slow avg v(vref_slow) from=1150u to=1190u
meas tran final_dip avg v(vref_dip) from=1150u to=1190u
* settle at the last exit from a 1 % band, so an overshoot from above counts too
let err_fast = abs(v(vref_fast)/final_fast - 1)
let err_slow = abs(v(vref_slow)/final_slow - 1)
let err_dip = abs(v(vref_dip)/final_dip - 1)
meas tran in_fast when err_fast=0.01 cross=last from=0 to=1090u
meas tran in_slow when err_slow=0.01 cross=last from=0 to=1099u
meas tran in_dip when err_dip=0.01 cross=last from=1100u to=1199u
let settle_fast_us = (in_fast - 2u)*1e6
let settle_slow_us = (in_slow - 1001u)*1e6
let settle_dip_us = (in_dip - 1101.2u)*1e6
print final_fast final_slow final_dip settle_fast_us settle_slow_us settle_dip_us
.endc
.end
