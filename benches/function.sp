maktrip function over a supply cycle
.include ../cells/bandgap.spice
.include ../cells/maktrip.spice

* VDDIO: up, 1 V/us steps between 3.3, 2.4 and 3.6 V, a brown-out dip,
* down to 0 V, then slow holds at 1.2, 1.6, 2.0 and 2.3 V rising and falling
vsup supply 0 pwl(
+ 0 0  3.3u 3.3  80u 3.3  80.9u 2.4  160u 2.4  161.2u 3.6  240u 3.6  240.3u 3.3
+ 460u 3.3  461.4u 1.9  481.4u 1.9  482.8u 3.3  560u 3.3  563.3u 0  570u 0
+ 571.2u 1.2  771.2u 1.2  771.6u 1.6  971.6u 1.6  972u 2.0  1172u 2.0  1172.3u 2.3  1372.3u 2.3
+ 1372.6u 2.0  1572.6u 2.0  1573u 1.6  1773u 1.6  1773.4u 1.2  1973.4u 1.2  1974.6u 0  1980u 0)
rsup supply vddio 10

* vccd: 1.80 V, a step to 1.40 V and back, then 1.50 V for the slow holds
vcore core 0 pwl(0 1.80  300u 1.80  300.4u 1.40  380u 1.40  380.4u 1.80  560u 1.80  560.3u 1.50  1980u 1.50)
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
tran 0.05u 1980u 0 1u
wrdata function.txt v(vddio) v(vccd) v(rstio) v(rstcore)
.endc
.end
