* maktrip brown-out monitor
.subckt maktrip vddio vss vccd range trim0 trim1 trim2 trim3 rst_n

* reference and bias
xbg vddio vss trim0 trim1 trim2 trim3 vref pbias bandgap

* rail dividers
xdio vddio vss tap_io rail_low divider_io
xdcore vccd vss tap_core rail_low divider_core

* compare and filter
xcmp vddio vss pbias vref tap_io tap_core range above comparator
xdg vddio vss above rail_ok rail_low deglitch

* release path
xsg vddio vss pbias good supply_good
xtmr vddio vss pbias good rail_ok done release_timer
xrst vddio vss rail_ok good done rst_n reset_logic

* wire loads between the blocks, dropped once the top is drawn
cw_vref vref vss 30f
cw_pbias pbias vss 40f
cw_tap_io tap_io vss 20f
cw_tap_core tap_core vss 20f
cw_rail_low rail_low vss 30f
cw_rail_ok rail_ok vss 30f
cw_good good vss 20f
cw_done done vss 10f
cw_above above vss 10f
cw_rst_n rst_n vss 20f
.ends maktrip
