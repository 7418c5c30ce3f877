* reset_logic block bench
vsup vddio 0 {vdd}
vgnd vss 0 0

* drive inputs through 1 kohm with 5 ns edges, done falls at 2 us
vok ok_src 0 pwl(0 0 0.2u 0 0.205u {vdd})
vgood good_src 0 pwl(0 0 0.4u 0 0.405u {vdd})
vdone done_src 0 pwl(0 0 0.6u 0 0.605u {vdd} 2u {vdd} 2.005u 0)
rok ok_src rail_ok 1k
rgood good_src good 1k
rdone done_src done 1k
xdut vddio vss rail_ok good done rst_n reset_logic
cload rst_n 0 1p

* hold a second copy at 1.2 V with every input low
vlow vlow 0 1.2
xlow vlow vss vss vss vss rst_low reset_logic
cload_low rst_low 0 1p

.tran 1n 3u
.meas tran release_s trig v(done) val={vdd/2} rise=1 targ v(rst_n) val={vdd/2} rise=1
.meas tran assert_s trig v(done) val={vdd/2} fall=1 targ v(rst_n) val={0.2*vdd} fall=1
.meas tran rise_s trig v(rst_n) val={0.1*vdd} rise=1 targ v(rst_n) val={0.9*vdd} rise=1
.meas tran fall_s trig v(rst_n) val={0.9*vdd} fall=1 targ v(rst_n) val={0.1*vdd} fall=1
.meas tran idle_a avg i(vsup) from=1.5u to=1.9u
.meas tran low_supply_rst_v max v(rst_low) from=1u to=3u
.meas tran release_ns param='release_s*1e9'
.meas tran assert_ns param='assert_s*1e9'
.meas tran rise_ns param='rise_s*1e9'
.meas tran fall_ns param='fall_s*1e9'
.meas tran idle_ua param='-idle_a*1e6'
.save v(rst_n) v(done) v(rst_low) i(vsup)
.end
