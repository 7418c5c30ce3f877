* bandgap VREF on supply steps and slow supply ramps
* VDDIO steps 3.3 to 2.4 to 3.6 to 3.3 V at 1 V/us (the function bench's steps), then
* falls and rises at 1 mV/us (the trip benches' ramp rate). VREF must not follow either.
vgnd vss 0 0
vsup vddio 0 pwl(0 0 2u 3.3 60u 3.3 60.9u 2.4 100u 2.4 101.2u 3.6 140u 3.6 140.3u 3.3 180u 3.3 380u 3.1 580u 3.3)

* default code 1000
vlow low 0 0
xbg vddio vss low low low vddio vref pbias bandgap

* six W=2 L=10 users on pbias, as the other blocks load it
xuse vddio pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58
cvref vref 0 0.5p

.control
save v(vref) v(pbias) v(vddio) v(xbg.o1) v(xbg.xstart.kick_n) v(xbg.ea) v(xbg.tsel)
tran 0.05u 580u 0 0.2u
meas tran vref_33 avg v(vref) from=50u to=60u
meas tran vref_24 avg v(vref) from=90u to=100u
meas tran vref_36 avg v(vref) from=130u to=140u
meas tran min_step min v(vref) from=60u to=180u
meas tran max_step max v(vref) from=60u to=180u
meas tran vref_falling avg v(vref) from=330u to=380u
meas tran vref_rising avg v(vref) from=530u to=580u
let step_dev_mv = 1000*max(abs(min_step - vref_33), abs(max_step - vref_33))
let line_mv = 1000*(vref_36 - vref_24)
let slope_shift_mv = 1000*(vref_rising - vref_falling)
echo "bandgap_supply: VREF deviation on 1 V/us steps, line 2.4 to 3.6 V, shift between -1 and +1 mV/us"
print step_dev_mv line_mv slope_shift_mv
set wr_singlescale
wrdata supply.txt v(vddio) v(vref) v(pbias) v(xbg.o1) v(xbg.xstart.kick_n) v(xbg.ea) v(xbg.tsel)
.endc
.end
