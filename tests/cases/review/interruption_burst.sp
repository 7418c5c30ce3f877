* maktrip on a burst of short VDDIO interruptions
* Twelve interruptions to 0 V, 20 ns long with 5 ns edges, every 0.4 us, faster than ready refills.
* The VDDIO-range macro runs from 3.3 V, the core-range macro from the corner's supply.
vio supply_io 0 pwl(0 0 10u 3.3 80.000u 3.3 80.005u 0 80.025u 0 80.030u 3.3 80.400u 3.3 80.405u 0 80.425u 0 80.430u 3.3 80.800u 3.3 80.805u 0 80.825u 0 80.830u 3.3 81.200u 3.3 81.205u 0 81.225u 0 81.230u 3.3 81.600u 3.3 81.605u 0 81.625u 0 81.630u 3.3 82.000u 3.3 82.005u 0 82.025u 0 82.030u 3.3 82.400u 3.3 82.405u 0 82.425u 0 82.430u 3.3 82.800u 3.3 82.805u 0 82.825u 0 82.830u 3.3 83.200u 3.3 83.205u 0 83.225u 0 83.230u 3.3 83.600u 3.3 83.605u 0 83.625u 0 83.630u 3.3 84.000u 3.3 84.005u 0 84.025u 0 84.030u 3.3 84.400u 3.3 84.405u 0 84.425u 0 84.430u 3.3 200u 3.3)
rio supply_io vddio_io 10
vcr supply_core 0 pwl(0 0 10u {vdd} 80.000u {vdd} 80.005u 0 80.025u 0 80.030u {vdd} 80.400u {vdd} 80.405u 0 80.425u 0 80.430u {vdd} 80.800u {vdd} 80.805u 0 80.825u 0 80.830u {vdd} 81.200u {vdd} 81.205u 0 81.225u 0 81.230u {vdd} 81.600u {vdd} 81.605u 0 81.625u 0 81.630u {vdd} 82.000u {vdd} 82.005u 0 82.025u 0 82.030u {vdd} 82.400u {vdd} 82.405u 0 82.425u 0 82.430u {vdd} 82.800u {vdd} 82.805u 0 82.825u 0 82.830u {vdd} 83.200u {vdd} 83.205u 0 83.225u 0 83.230u {vdd} 83.600u {vdd} 83.605u 0 83.625u 0 83.630u {vdd} 84.000u {vdd} 84.005u 0 84.025u 0 84.030u {vdd} 84.400u {vdd} 84.405u 0 84.425u 0 84.430u {vdd} 200u {vdd})
rcr supply_core vddio_core 10
vcore core 0 1.8
rcore core vccd 10

* straps, default code 1000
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
save v(vddio_io) v(rst_io) v(xio.vref) v(xio.good) v(xio.done) v(xio.rail_ok) v(xio.xrst.ready) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.good) v(xcore.done) v(xcore.rail_ok)
echo "interruption_burst: transient"
tran 0.005u 200u 0 0.05u
wrdata interruption_burst.txt v(vddio_io) v(rst_io) v(xio.vref) v(xio.good) v(xio.done) v(xio.rail_ok) v(xio.xrst.ready) v(vddio_core) v(rst_core) v(xcore.vref) v(xcore.good) v(xcore.done) v(xcore.rail_ok)
.endc
.end
