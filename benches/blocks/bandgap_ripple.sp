* bandgap VREF shift under supply ripple
* A steady 3.3 V to 10 us, then 200 mV peak to peak around it, 20 MHz, 1 ns edges, from 10 Ohm
vgnd vss 0 0
vsup supply 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.001u {vdd+0.1} 10.025u {vdd+0.1} 10.026u {vdd-0.1} 10.050u {vdd-0.1} 10.051u {vdd+0.1}) r=10.001u
rsup supply vddio 10

* default code 1000
vlow low 0 0
xbg vddio vss low low low vddio vref pbias bandgap

* six W=2 L=10 users on pbias, as the other blocks load it
xuse vddio pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58
cvref vref 0 0.5p

.control
save v(vref) v(xbg.ea) v(xbg.eb) v(xbg.vrefraw) v(xbg.tsel) v(pbias) v(vddio)
tran 0.1n 30u 0 1n
meas tran vref_steady avg v(vref) from=5u to=10u
meas tran vref_ripple avg v(vref) from=25u to=30u
meas tran ea_pp pp v(xbg.ea) from=25u to=30u
meas tran eb_pp pp v(xbg.eb) from=25u to=30u
meas tran vrefraw_pp pp v(xbg.vrefraw) from=25u to=30u
meas tran tsel_pp pp v(xbg.tsel) from=25u to=30u
let shift_pct = 100*(vref_ripple - vref_steady)/vref_steady
let shift_trip_mv = 1000*(vref_ripple - vref_steady)/0.2778
let ea_pp_mv = 1000*ea_pp
let eb_pp_mv = 1000*eb_pp
let vrefraw_pp_mv = 1000*vrefraw_pp
let tsel_pp_mv = 1000*tsel_pp
echo "bandgap_ripple: VREF shift under ripple, and ripple on the core nodes"
print shift_pct shift_trip_mv ea_pp_mv eb_pp_mv vrefraw_pp_mv tsel_pp_mv
.endc
.end
