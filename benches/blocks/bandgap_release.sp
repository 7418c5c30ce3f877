* bandgap start-up release point, mirror gates swept with the loop open
vsup vddio 0 {vdd}
vstart vddstart 0 {vdd}

* default code 1000
vtrim3 trim3 0 {vdd}
vtrimlow triml 0 0

* closed copy for the nominal operating point
xcorec 0 eac ebc vrefrawc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 bandgap_core
xtrimc vddio 0 triml triml triml trim3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 tselc bandgap_trim
xampc vddio 0 eac tselc pbiasc pbiasc ebc vrefrawc vrefc o1c bandgap_amp
xstartc vddio 0 pbiasc vrefrawc o1c bandgap_startup

* open copy, pbias forced and the start-up on its own supply into a held o1
xcore 0 ea eb vrefraw t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 bandgap_core
xtrim vddio 0 triml triml triml trim3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tsel bandgap_trim
xamp vddio 0 ea tsel aout pbias eb vrefraw vref o1 bandgap_amp
xstart vddstart 0 pbias vrefraw o1hold bandgap_startup
vhold o1hold 0 1
vpbias pbias 0 1
vaout aout pbias 0

.control
echo "bandgap_release: pbias sweep"
dc vpbias 0.3 3.6 0.005
let half = 0.5*v(vddio)[0]
let nominal = v(vrefrawc)[0]
let pnominal = v(pbiasc)[0]
let share = v(vrefraw)/nominal
meas dc pbias_release when v(xstart.kick_n)=$&half cross=last
meas dc share_release find share at=$&pbias_release
meas dc start_a find i(vstart) at=$&pnominal
let release_pct = 100*share_release
let idle_na = -1e9*start_a
print nominal release_pct idle_na
.endc
.end
