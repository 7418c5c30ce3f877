* release_timer block bench
vsup vddio 0 {vdd}
vgnd vss 0 0

* stand in for the bandgap mirror with a 1 uA diode leg
xbias pbias pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias pbias 0 1u

* raise good at 5 us, drop rail_ok for 2 us at 60 us
vgood good_src 0 pwl(0 0 5u 0 5.01u {vdd})
vok ok_src 0 pwl(0 {vdd} 60u {vdd} 60.01u 0 62u 0 62.01u {vdd})
rgood good_src good 1k
rok ok_src rail_ok 1k
xdut vddio vss pbias good rail_ok done release_timer
cdone done 0 20f

* run a copy on 70 % of the bias current
vsup_low vddio_low 0 {vdd}
xbias_low pbias_low pbias_low vddio_low vddio_low sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias_low pbias_low 0 0.7u
xlow vddio_low vss pbias_low good rail_ok done_low release_timer
cdone_low done_low 0 20f

* ramp a second copy from 0 V with good and rail_ok low
vramp vramp 0 pwl(0 0 50u {vdd})
xbias_ramp pbias_ramp pbias_ramp vramp vramp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
rbias_ramp pbias_ramp 0 1.6meg
xramp vramp vss pbias_ramp vss vss done_ramp release_timer
cdone_ramp done_ramp 0 20f

.tran 20n 100u
.meas tran delay_s trig v(good) val={vdd/2} rise=1 targ v(done) val={vdd/2} rise=1
.meas tran delay_low_s trig v(good) val={vdd/2} rise=1 targ v(done_low) val={vdd/2} rise=1
.meas tran clear_s trig v(rail_ok) val={vdd/2} fall=1 targ v(done) val={vdd/2} fall=1
.meas tran ramp_after_clear_v find v(xdut.ramp) at=61u
.meas tran redelay_s trig v(rail_ok) val={vdd/2} rise=1 targ v(done) val={vdd/2} rise=2
.meas tran supply_a avg i(vsup) from=40u to=58u
.meas tran supply_ramp_a avg i(vsup) from=6u to=40u
.meas tran ramp_done_max_v max v(done_ramp) from={50u*1.2/vdd} to=100u
.meas tran delay_us param='delay_s*1e6'
.meas tran delay_low_us param='delay_low_s*1e6'
.meas tran redelay_us param='redelay_s*1e6'
.meas tran clear_ns param='clear_s*1e9'
.meas tran supply_ua param='-supply_a*1e6-1'
.meas tran supply_ramp_ua param='-supply_ramp_a*1e6-1'
.save v(good) v(rail_ok) v(done) v(xdut.ramp) i(vsup) v(done_ramp) v(done_low)
.end
