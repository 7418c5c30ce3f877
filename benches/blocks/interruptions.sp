* maktrip on short VDDIO interruptions
* to 0 V for 0.1, 0.3 and 1 us, then to 0.5 V for the same times, 10 ns edges, 90 us apart
vsup supply 0 pwl(0 0 10u {vdd} 80u {vdd} 80.01u 0 80.11u 0 80.12u {vdd} 170u {vdd} 170.01u 0 170.31u 0 170.32u {vdd} 260u {vdd} 260.01u 0 261.01u 0 261.02u {vdd} 350u {vdd} 350.01u 0.5 350.11u 0.5 350.12u {vdd} 440u {vdd} 440.01u 0.5 440.31u 0.5 440.32u {vdd} 530u {vdd} 530.01u 0.5 531.01u 0.5 531.02u {vdd} 620u {vdd})
rio supply vddio_io 10
rcore supply vddio_core 10
vcore core 0 1.8
rcore_rail core vccd 10

* one macro a range, default code 1000
rrange_io range_io 0 1k
rrange_core range_core vddio_core 1k
rtrim3_io trim3_io vddio_io 1k
rtrim3_core trim3_core vddio_core 1k
rtrimlow trimlow 0 1k
xio vddio_io 0 vccd range_io trimlow trimlow trimlow trim3_io rst_io maktrip
xcore vddio_core 0 vccd range_core trimlow trimlow trimlow trim3_core rst_core maktrip
cload_io rst_io 0 1p
cload_core rst_core 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vddio_io) v(vddio_core) v(rst_io) v(rst_core) v(xio.vref) v(xcore.vref) v(xio.good) v(xio.done) v(xio.rail_ok) v(xcore.good) v(xcore.done) v(xcore.rail_ok) v(xio.xrst.ready) v(xio.xrst.hold) v(xio.xtmr.ramp)
echo "interruptions: transient"
tran 0.02u 620u 0 0.05u
wrdata interruptions.txt v(vddio_io) v(rst_io) v(xio.vref) v(vddio_core) v(rst_core) v(xcore.vref) v(xio.good) v(xio.done) v(xio.rail_ok) v(xcore.good) v(xcore.done) v(xcore.rail_ok) v(xio.xrst.ready) v(xio.xrst.hold) v(xio.xtmr.ramp)

* rst_n as a share of VDDIO
let level_io = v(rst_io)/max(v(vddio_io), 0.1)
let level_core = v(rst_core)/max(v(vddio_core), 0.1)
let worst_io = 0
let worst_core = 0
let margin_io = 1000
let margin_core = 1000

* judge each interruption from VDDIO passing 1.2 V on the way back up
let k = 0
while k < 6
  let start = 80u + k*90u
  let stop = start + 89u
  let settle_from = stop - 5u

  * VDDIO range: VREF within 1 % and VDDIO above 2.70 V
  meas tran up when v(vddio_io)=1.2 rise=1 from=$&start to=$&stop
  meas tran final avg v(xio.vref) from=$&settle_from to=$&stop
  let err = abs(v(xio.vref)/final - 1)
  let ref_in = start
  meas tran ref_in when err=0.01 cross=last from=$&start to=$&stop
  let rail_in = stop
  meas tran rail_in when v(vddio_io)=2.7 rise=1 from=$&up to=$&stop
  let valid = max(ref_in, rail_in)
  let valid = max(valid, up + 10n)
  meas tran high max level_io from=$&up to=$&valid
  let release = stop
  meas tran release when level_io=0.8 rise=1 from=$&up to=$&stop
  let spare_us = (release - valid)*1e6
  echo "io case $&k: high_level $&high, valid_us $&valid, release_us $&release, spare_us $&spare_us"
  let worst_io = max(worst_io, high)
  let margin_io = min(margin_io, spare_us)

  * core range: VREF within 1 %, vccd stays above its trip
  meas tran up when v(vddio_core)=1.2 rise=1 from=$&start to=$&stop
  meas tran final avg v(xcore.vref) from=$&settle_from to=$&stop
  let err = abs(v(xcore.vref)/final - 1)
  let ref_in = start
  meas tran ref_in when err=0.01 cross=last from=$&start to=$&stop
  let valid = max(ref_in, up + 10n)
  meas tran high max level_core from=$&up to=$&valid
  let release = stop
  meas tran release when level_core=0.8 rise=1 from=$&up to=$&stop
  let spare_us = (release - valid)*1e6
  echo "core case $&k: high_level $&high, valid_us $&valid, release_us $&release, spare_us $&spare_us"
  let worst_core = max(worst_core, high)
  let margin_core = min(margin_core, spare_us)

  let k = k + 1
end
print worst_io worst_core margin_io margin_core
.endc
.end
