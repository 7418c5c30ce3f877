maktrip bandgap loop gain
* The loop is broken between the amplifier output (aout) and the mirror gates (pbias)
* with a series voltage probe and a shunt current probe; two AC runs give the loop
* gain by double injection, with every load of both nodes kept in place.
.param vinj=0 iinj=0

vsup supply 0 {vdd}
rsup supply vddio 10

* straps: default code 1000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vddio 1k

* bandgap leaves, with the probes in place of the aout to pbias wire
xcore 0 ea eb vrefraw t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 bandgap_core
xtrim vddio 0 trim0 trim1 trim2 trim3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tsel bandgap_trim
xamp vddio 0 ea tsel aout pbias eb vrefraw vref o1 bandgap_amp
xstart vddio 0 pbias vrefraw o1 bandgap_startup
vprobe pbias aout dc 0 ac {vinj}
iprobe 0 aout dc 0 ac {iinj}

* the other loads of pbias and vref, with their inputs at the released state
vtap tapset 0 0.85
rtap tapset tap_io 100k
rrange range 0 1k
xcmp vddio 0 pbias vref tap_io 0 range above comparator
xsg vddio 0 pbias good supply_good
rok rail_ok vddio 1k
xtmr vddio 0 pbias good rail_ok done release_timer
cw_vref vref 0 30f
cw_pbias pbias 0 40f

.control
alterparam vinj=1
alterparam iinj=0
reset
ac dec 20 0.01 1g
let vforward = v(pbias)
let vreturn = v(aout)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 0.01 1g
let iload = -i(vprobe)
let tv = -ac1.vreturn/ac1.vforward
let ti = (1 - iload)/iload
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(loopgain)
let phase = 180/pi*cph(loopgain)
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain phase
.endc
.end
