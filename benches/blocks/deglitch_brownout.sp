* assert delay through divider, comparator and deglitch
vsup vddio 0 pwl(0 3.3 10u 3.3 10.9u 2.4 20u 2.4)
vgnd vss 0 0

* stand in for the bandgap mirror and the filtered reference
xbias pbias pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias pbias 0 1u
vvref vref_src 0 0.75
rvref vref_src vref 100k
cvref vref 0 30f

* VDDIO range with vccd at 0 V
vccd vccd 0 0
xdio vddio vss tap_io rail_low divider_io
xdcore vccd vss tap_core rail_low divider_core
xcmp vddio vss pbias vref tap_io tap_core vss above comparator
xdg vddio vss above rail_ok rail_low deglitch

* wire loads
cw_tap_io tap_io 0 20f
cw_tap_core tap_core 0 20f
cw_above above 0 10f
cw_low rail_low 0 30f
cw_ok rail_ok 0 80f

.tran 5n 20u
.meas tran cross_s when v(vddio)=2.70 fall=1
.meas tran above_s when v(above)=1.25 fall=1
.meas tran ok_s when v(rail_ok)=1.25 fall=1
.meas tran comparator_us param='(above_s-cross_s)*1e6'
.meas tran assert_us param='(ok_s-cross_s)*1e6'
.save v(vddio) v(rail_ok) v(above)
.end
