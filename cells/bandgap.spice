* Bandgap reference
.subckt bandgap vddio vss trim0 trim1 trim2 trim3 vref pbias
xcore vss ea eb vrefraw t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 bandgap_core
xtrim vddio vss trim0 trim1 trim2 trim3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tsel bandgap_trim
xamp vddio vss ea tsel pbias pbias eb vrefraw vref o1 bandgap_amp
xstart vddio vss pbias vrefraw o1 bandgap_startup

* wire load between the tap tree and the amplifier, dropped once they are drawn
cw_tsel tsel vss 15f
.ends bandgap
