* bandgap trim step scale and amplifier offset in the loop
vsup vddio 0 {vdd}
.param b=0
vgnd vss 0 0
vb0 trim0 0 dc {b*vdd}
vb1 trim1 0 dc {b*vdd}
vb2 trim2 0 dc {b*vdd}
vb3 trim3 0 dc {b*vdd}
xbg vddio vss trim0 trim1 trim2 trim3 vref pbias bandgap
xdio vddio vss tap_io vss divider_io
xuse vuse pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58
vuse vuse 0 1.5

.control
op
let trip_0 = v(vref)*v(vddio)/v(tap_io)
let offset_0_mv = 1000*(v(xbg.tsel) - v(xbg.ea))
let vref_0 = v(vref)
alterparam b=1
reset
op
let trip_15 = v(vref)*v(vddio)/v(tap_io)
let offset_15_mv = 1000*(v(xbg.tsel) - v(xbg.ea))
let step_mv = 1000*(trip_15 - op1.trip_0)/15
let ratio = v(tap_io)/v(vddio)
echo "bandgap_scale: mean trip step, offset at codes 0000 and 1111, divider ratio"
print step_mv op1.trip_0 trip_15 op1.offset_0_mv offset_15_mv ratio
.endc
.end
