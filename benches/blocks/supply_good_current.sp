* supply_good current threshold bench
vsup vddio 0 {vdd}
vgnd vss 0 0

* sweep the stand-in current down to 40 % and back
xbias pbias pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias pbias 0 pwl(0 1u 20u 1u 320u 0.4u 620u 1u)
xdut vddio vss pbias good supply_good
cgood good 0 20f

* same sweep on a stand-in that follows 1/R like the bandgap
vscale scale 0 pwl(0 1 20u 1 320u 0.4 620u 1)
vref_track ref_track 0 1
xrref_track ref_track ref_track_b 0 sky130_fd_pr__res_high_po_0p35 l=1000
vam_track ref_track_b 0 0
xbias_track pbias_track pbias_track vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
btrack pbias_track 0 i=i(vam_track)*v(scale)
xtrack vddio vss pbias_track good_track supply_good
cgood_track good_track 0 20f

.tran 0.2u 620u 0 0.5u
.meas tran fall_t when v(good)={vdd/2} fall=1
.meas tran rise_t when v(good)={vdd/2} rise=1 td=20u
.meas tran off_fraction param='1-0.6*(fall_t-20u)/300u'
.meas tran on_fraction param='0.4+0.6*(rise_t-320u)/300u'
.meas tran track_fall_t when v(good_track)={vdd/2} fall=1
.meas tran track_rise_t when v(good_track)={vdd/2} rise=1 td=20u
.meas tran track_off_fraction param='1-0.6*(track_fall_t-20u)/300u'
.meas tran track_on_fraction param='0.4+0.6*(track_rise_t-320u)/300u'
.save v(good) v(good_track)
.end
