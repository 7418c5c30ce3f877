* VDDIO trip per millivolt of amplifier offset, default code 1000
* The bandgap is built from its leaf cells so that a bench source can sit in series
* with the amplifier's tsel input.
.param vos=0
vsup vddio 0 {vdd}
vtrim3 trim3 0 {vdd}
vtriml triml 0 0
xcore 0 ea eb vrefraw t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 bandgap_core
xtrim vddio 0 triml triml triml trim3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tsel bandgap_trim
vos tsel tsel_amp {vos}
xamp vddio 0 ea tsel_amp pbias pbias eb vrefraw vref o1 bandgap_amp
xstart vddio 0 pbias vrefraw o1 bandgap_startup
xdio vddio 0 tap_io 0 divider_io
xuse vuse pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58
vuse vuse 0 1.5

.control
op
let trip_zero = v(vref)*v(vddio)/v(tap_io)
alterparam vos=1m
reset
op
let trip_one = v(vref)*v(vddio)/v(tap_io)
let gain_mv_per_mv = 1000*(trip_one - op1.trip_zero)/1
let ptat_share = gain_mv_per_mv*0.0544/op1.trip_zero
echo "bandgap_offset_gain: VDDIO trip change for 1 mV at the amplifier input, and the PTAT share of the trip"
print op1.trip_zero gain_mv_per_mv ptat_share
.endc
.end
