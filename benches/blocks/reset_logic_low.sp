* reset_logic low supply hold bench
vsup vddio 0 pwl(0 0 10u 1.2 120u 2.3 140u 2.3 250u 1.2 270u 1.2)
vgnd vss 0 0

* inputs driven low
xtied vddio vss vss vss vss rst_tied reset_logic
cload_tied rst_tied 0 1p

* inputs left on 10 Mohm to ground
rok_float ok_float 0 10meg
rgood_float good_float 0 10meg
rdone_float done_float 0 10meg
xfloat vddio vss ok_float good_float done_float rst_float reset_logic
cload_float rst_float 0 1p

* inputs at half the supply
rmid_top vddio mid 1meg
rmid_bottom mid 0 1meg
xmid vddio vss mid mid mid rst_mid reset_logic
cload_mid rst_mid 0 1p

* margin to 20 % of the supply, negative when held
btied margin_tied 0 v=v(rst_tied)-0.2*v(vddio)
bfloat margin_float 0 v=v(rst_float)-0.2*v(vddio)
bmid margin_mid 0 v=v(rst_mid)-0.2*v(vddio)

.tran 0.1u 270u 0 0.2u
.meas tran tied_margin_max_v max v(margin_tied) from=10u to=270u
.meas tran float_margin_max_v max v(margin_float) from=10u to=270u
.meas tran mid_margin_max_v max v(margin_mid) from=10u to=270u
.meas tran tied_rst_max_v max v(rst_tied) from=10u to=270u
.meas tran mid_release_t when v(margin_mid)=0 rise=1
.meas tran mid_release_vdd find v(vddio) when v(margin_mid)=0 rise=1
.save v(vddio) v(rst_tied) v(rst_float) v(rst_mid) v(margin_tied) v(margin_float) v(margin_mid)
.end
