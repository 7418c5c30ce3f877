* bandgap loop gain, broken between aout and pbias
.param vinj=0 iinj=0
vsup vddio 0 {vdd}

* default code 1000
vtrim3 trim3 0 {vdd}
vtrimlow triml 0 0

* leaves, with a series voltage probe and a shunt current probe in place of the aout to pbias wire
xcore 0 ea eb vrefraw t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 bandgap_core
xtrim vddio 0 triml triml triml trim3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tsel bandgap_trim
xamp vddio 0 ea tsel aout pbias eb vrefraw vref o1 bandgap_amp
xstart vddio 0 pbias vrefraw o1 bandgap_startup
vprobe pbias aout dc 0 ac {vinj}
iprobe 0 aout dc 0 ac {iinj}
cw_ea ea 0 10f
cw_tsel tsel 0 15f
cw_vrefraw vrefraw 0 10f

* stand-ins for the other users of pbias, six W=2 L=10 copies, and of vref
xuse0 use pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
xuse1 use pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
xuse2 use pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
xuse3 use pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
xuse4 use pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
xuse5 use pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
vuse use 0 1.5
cvref vref 0 0.5p
cw_pbias pbias 0 40f

.control
save all
op
print v(pbias) v(vref) v(ea) v(tsel)
echo "bandgap_loop: voltage injection"
alterparam vinj=1
alterparam iinj=0
reset
ac dec 20 1 100meg
let vforward = v(pbias)
let vreturn = v(aout)
echo "bandgap_loop: current injection"
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1 100meg
let iload = -i(vprobe)
let tv = -ac1.vreturn/ac1.vforward
let ti = (1 - iload)/iload
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loopgain)
let phase = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=1
meas ac ugf_hz when gain_db=0 cross=1
meas ac phase_at_ugf find phase when gain_db=0 cross=1
let phase_margin_deg = 180 + phase_at_ugf
print phase_margin_deg
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_db phase
.endc
.end
