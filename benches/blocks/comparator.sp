* comparator block bench
vsup vddio 0 {vdd}
vsup_core vddio_core 0 {vdd}
vgnd vss 0 0

* stand in for the bandgap mirror and the filtered reference
xbias pbias pbias vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
vbias vbias 0 {vdd}
ibias pbias 0 1u
vvref vref_src 0 0.75
rvref vref_src vref 100k

* ramp the watched tap at 1 mV/us through the reference and back, then park it
* at its 3.3 V level and at its 2.4 V level for the settled supply current
vin in_src 0 dc 0.74 pwl(0 0.74 1u 0.74 21u 0.76 41u 0.74 42u 0.74 42.1u 0.917 52u 0.917 52.1u 0.667 62u 0.667)

* VDDIO range with vccd at 0 V, taps behind their divider resistance
rtap_io in_src tap_io 601k
rtap_idle0 tap_idle0 0 448k
xio vddio vss pbias vref tap_io tap_idle0 vss above_io comparator

* core range with tap_io at its 3.3 V level
rtap_core in_src tap_core 448k
vidle1 idle1_src 0 0.917
rtap_idle1 idle1_src tap_idle1 601k
xcore vddio_core vss pbias vref tap_idle1 tap_core vddio_core above_core comparator

* deglitch input and wire loads
cabove_io above_io 0 25f
cabove_core above_core 0 25f
ctap_io tap_io 0 20f
ctap_core tap_core 0 20f
cvref vref 0 30f

* delay from the ramp, taken at the comparator pins
.tran 20n 62u
.meas tran rise_io_s trig v(tap_io) val=0.75 rise=1 targ v(above_io) val={vdd/2} rise=1
.meas tran fall_io_s trig v(tap_io) val=0.75 fall=1 targ v(above_io) val={vdd/2} fall=1
.meas tran rise_core_s trig v(tap_core) val=0.75 rise=1 targ v(above_core) val={vdd/2} rise=1
.meas tran fall_core_s trig v(tap_core) val=0.75 fall=1 targ v(above_core) val={vdd/2} fall=1
.meas tran delay_io_us param='(rise_io_s+fall_io_s)*0.5e6'
.meas tran delay_core_us param='(rise_core_s+fall_core_s)*0.5e6'
.meas tran delay_max_us param='max(max(rise_io_s,fall_io_s),max(rise_core_s,fall_core_s))*1e6'
.meas tran above_a avg i(vsup) from=47u to=52u
.meas tran below_a avg i(vsup) from=57u to=62u
.meas tran near_a avg i(vsup) from=15u to=28u
.meas tran supply_above_ua param='-above_a*1e6'
.meas tran supply_below_ua param='-below_a*1e6'
.meas tran supply_near_ua param='-near_a*1e6'
.meas tran above_low_max_v max v(above_io) from=2u to=9u
.meas tran above_high_min_v min v(above_io) from=13u to=29u
.save v(in_src) v(tap_io) v(tap_core) v(above_io) v(above_core) i(vsup) i(vsup_core)
.end
