* comparator offset block bench
vsup vddio 0 {vdd}
vgnd vss 0 0

* stand in for the bandgap mirror and the filtered reference
xbias pbias pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias pbias 0 1u
vvref vref_src 0 0.75
rvref vref_src vref 100k

* sweep the selected tap, VDDIO range with vccd at 0 V
vin in_src 0 0.75
rtap_io in_src tap_io 601k
rtap_idle tap_idle 0 448k
xdut vddio vss pbias vref tap_io tap_idle vss above comparator

* core range with tap_io at its 3.3 V level
vidle1 idle1_src 0 0.917
rtap_idle1 idle1_src tap_idle1 601k
rtap_core in_src tap_core 448k
xcore vddio vss pbias vref tap_idle1 tap_core vddio above_core comparator

.dc vin 0.735 0.765 0.05m
.meas dc trip_io_v when v(above)={vdd/2}
.meas dc trip_core_v when v(above_core)={vdd/2}
.meas dc offset_io_mv param='(trip_io_v-0.75)*1e3'
.meas dc offset_core_mv param='(trip_core_v-0.75)*1e3'
.save v(above) v(above_core)
.end
