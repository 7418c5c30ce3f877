maktrip function over a supply cycle
.include ../cells/bandgap.spice
.include ../cells/maktrip.spice

* VDDIO: up, 1 V/us steps between 3.3, 2.4 and 3.6 V with fast steps from 2.4 to
* 3.6 V and back in 10 ns and in 100 ns, a brown-out dip, down to 0 V, then slow holds
* at 1.2, 1.6, 2.0 and 2.3 V rising and falling, up again, deep brown-out holds at 1.4,
* 1.5 and 1.6 V from 1 V/us falls, a hold at 1.3 V from a 10 ns fall, and down to 0 V
vsup supply 0 pwl(
+ 0 0  3.3u 3.3  80u 3.3  80.9u 2.4  120u 2.4  120.01u 3.6  150u 3.6  150.01u 2.4  180u 2.4
+ 180.1u 3.6  210u 3.6  210.1u 2.4  280u 2.4  281.2u 3.6  360u 3.6  360.3u 3.3
+ 580u 3.3  581.4u 1.9  601.4u 1.9  602.8u 3.3  680u 3.3  683.3u 0  690u 0
+ 691.2u 1.2  891.2u 1.2  891.6u 1.6  1091.6u 1.6  1092u 2.0  1292u 2.0  1292.3u 2.3  1492.3u 2.3
+ 1492.6u 2.0  1692.6u 2.0  1693u 1.6  1893u 1.6  1893.4u 1.2  2093.4u 1.2  2094.6u 0  2100u 0
+ 2103.3u 3.3  2180u 3.3  2181.9u 1.4  2281.9u 1.4  2283.8u 3.3  2380u 3.3  2381.8u 1.5  2481.8u 1.5
+ 2483.6u 3.3  2580u 3.3  2581.7u 1.6  2681.7u 1.6  2683.4u 3.3  2780u 3.3  2780.01u 1.3  2880.01u 1.3
+ 2882.01u 3.3  2980u 3.3  2983.3u 0  2990u 0)
rsup supply vddio 10

* vccd: 1.80 V, a step to 1.40 V and back, 1.50 V for the slow holds, then 1.80 V
vcore core 0 pwl(0 1.80  420u 1.80  420.4u 1.40  500u 1.40  500.4u 1.80  680u 1.80  680.3u 1.50  2100u 1.50
+ 2100.3u 1.80  2990u 1.80)
rcore core vccd 10

* straps: one macro a range, default code 1000
rrangeio rangeio 0 1k
rrangecore rangecore vddio 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vddio 1k

xio vddio 0 vccd rangeio trim0 trim1 trim2 trim3 rstio maktrip
xcore vddio 0 vccd rangecore trim0 trim1 trim2 trim3 rstcore maktrip
cloadio rstio 0 1p
cloadcore rstcore 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vddio) v(vccd) v(rstio) v(rstcore)
tran 0.05u 2990u 0 1u
wrdata function.txt v(vddio) v(vccd) v(rstio) v(rstcore)
.endc
.end
