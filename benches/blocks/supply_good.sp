* supply_good block bench
* hold 1.2 and 1.6 V for 200 us, ramp up at 5 mV/us, step 3.3 to 2.4 V and back
* at 1 V/us, then ramp down through the same holds
vsup vddio 0 pwl(0 0 10u 1.2 210u 1.2 220u 1.6 420u 1.6 620u 2.6 630u 3.3 700u 3.3 700.9u 2.4 750u 2.4 750.9u 3.3 800u 3.3 810u 2.6 1010u 1.6 1210u 1.6 1220u 1.2 1420u 1.2)
vgnd vss 0 0
ehalf half 0 vddio 0 0.5

* clamp the stand-in gates at a floor
* The diode has no temperature scaling, which would otherwise give it a reverse
* current of microamperes at 125 C.
.model clamp d(is=1e-12 n=0.2 xti=0 eg=0.01)

* stand in for the bandgap, 1 uA while its amplifier output stays above 0.3 V
vfull vddio vdd_full 0
xbias_full pbias_full pbias_full vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias_full pbias_full 0 1u
vfloor_full floor_full 0 0.3
dfloor_full floor_full pbias_full clamp
xfull vdd_full vss pbias_full good_full supply_good
cgood_full good_full 0 20f

* stand in with 1 V over a res_high_po, as the bandgap current follows 1/R
vtrack vddio vdd_track 0
vref_track ref_track 0 1
xrref_track ref_track ref_track_b 0 sky130_fd_pr__res_high_po_0p35 l=1000
vam_track ref_track_b 0 0
xbias_track pbias_track pbias_track vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
ftrack pbias_track 0 vam_track 1
vfloor_track floor_track 0 0.3
dfloor_track floor_track pbias_track clamp
xtrack vdd_track vss pbias_track good_track supply_good
cgood_track good_track 0 20f

* stand in for a bandgap stalled at half current at any supply
xbias_half pbias_half pbias_half vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias_half pbias_half 0 0.5u
dfloor_half 0 pbias_half clamp
xhalf vddio vss pbias_half good_half supply_good
cgood_half good_half 0 20f

* stand in for a full 1 uA that the amplifier may pull down to 0 V
xbias_strong pbias_strong pbias_strong vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias_strong pbias_strong 0 1u
dfloor_strong 0 pbias_strong clamp
xstrong vddio vss pbias_strong good_strong supply_good
cgood_strong good_strong 0 20f

* no bias current at all
xnone vddio vss vddio good_none supply_good
cgood_none good_none 0 20f

.tran 0.2u 1420u 0 0.5u
.meas tran on_t when v(good_full)=v(half) rise=1 td=215u
.meas tran on_v find v(vddio) when v(good_full)=v(half) rise=1 td=215u
.meas tran off_v find v(vddio) when v(good_full)=v(half) fall=1 td=800u
.meas tran track_on_v find v(vddio) when v(good_track)=v(half) rise=1 td=215u
.meas tran track_off_v find v(vddio) when v(good_track)=v(half) fall=1 td=800u
.meas tran track_step_min_v min v(good_track) from=699u to=800u
.meas tran track_low_max max v(good_track) from=20u to=420u
.meas tran track_fall_max max v(good_track) from=1015u to=1420u
.meas tran track_supply_a avg i(vtrack) from=650u to=700u
.meas tran step_min_v min v(good_full) from=699u to=800u
.meas tran full_1v2_rise_max max v(good_full) from=20u to=210u
.meas tran full_1v6_rise_max max v(good_full) from=225u to=420u
.meas tran full_1v6_fall_max max v(good_full) from=1015u to=1210u
.meas tran full_1v2_fall_max max v(good_full) from=1225u to=1420u
.meas tran half_max max v(good_half) from=20u to=1420u
.meas tran half_1v6_fall_max max v(good_half) from=1015u to=1210u
.meas tran strong_1v6_rise_max max v(good_strong) from=225u to=420u
.meas tran strong_1v6_fall_max max v(good_strong) from=1015u to=1210u
.meas tran strong_low_max max v(good_strong) from=20u to=420u
.meas tran none_max max v(good_none) from=10u to=1420u
.meas tran supply_a avg i(vfull) from=650u to=700u
.meas tran supply_ua param='supply_a*1e6'
.save v(half) v(vddio) v(good_full) v(good_half) v(good_none) v(good_strong) v(good_track) i(vtrack) i(vfull) v(xfull.node1) v(xfull.node2) v(xhalf.node1) v(xhalf.node2) v(pbias_full)
.end
