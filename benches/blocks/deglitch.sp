* deglitch block bench
vsup vddio 0 {vdd}
vgnd vss 0 0

* drive above like the comparator buffer, with low pulses of 0.2 and 0.3 us,
* then a long low from 8 us to 14 us
vab above_src 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 2.2u 0 2.205u {vdd}
+ 4u {vdd} 4.005u 0 4.3u 0 4.305u {vdd} 8u {vdd} 8.005u 0 14u 0 14.005u {vdd})
rab above_src above 10k
xdut vddio vss above rail_ok rail_low deglitch

* hysteresis switches on rail_low, and the gate loads on rail_ok
vdiv vdiv 0 {vdd}
vccd vccd 0 1.8
xdio vdiv vss tap_io rail_low divider_io
xdcore vccd vss tap_core rail_low divider_core
cok rail_ok 0 50f
cw_low rail_low 0 30f
cw_above above 0 10f

* ramp a second copy from 0 V with above held low
vramp vramp 0 pwl(0 0 10u {vdd})
xramp vramp vss vss ok_ramp low_ramp deglitch
cok_ramp ok_ramp 0 50f

.tran 5n 20u
.meas tran glitch_min_v min v(rail_ok) from=1.9u to=7.5u
.meas tran assert_s trig v(above) val={vdd/2} fall=1 td=7.9u targ v(rail_ok) val={vdd/2} fall=1 td=7.9u
.meas tran release_s trig v(above) val={vdd/2} rise=1 td=13.9u targ v(rail_ok) val={vdd/2} rise=1 td=13.9u
.meas tran rail_low_s trig v(rail_ok) val={vdd/2} fall=1 td=7.9u targ v(rail_low) val={vdd/2} rise=1 td=7.9u
.meas tran high_a avg i(vsup) from=6u to=7.9u
.meas tran low_a avg i(vsup) from=11u to=13.9u
.meas tran ramp_ok_max_v max v(ok_ramp) from=0 to=10u
.meas tran assert_us param='assert_s*1e6'
.meas tran release_ns param='release_s*1e9'
.meas tran supply_high_na param='-high_a*1e9'
.meas tran supply_low_na param='-low_a*1e9'
.save v(above) v(rail_ok) v(rail_low) v(ok_ramp) i(vsup) v(xdut.filter)
.end
