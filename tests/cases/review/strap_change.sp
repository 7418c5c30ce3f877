* maktrip on strap changes while running
* The trim code steps 1000, 0111, 1111, 0000, 1000 with every changing bit switched
* in 1 ns, 80 us apart, on a VDDIO-range macro. A second macro toggles range at the
* same times with code 1000. VDDIO is the corner's supply, or 3.3 V where that lies
* below the trip, and vccd is 1.80 V.
.param top='max(vdd, 3.3)'
vsup supply 0 pwl(0 0 10u {top} 420u {top})
rsup supply vddio 10
vcore core 0 1.8
rcore core vccd 10

* trim bits and range, at the VDDIO level
vhigh3 set3 0 pwl(0 0 10u {top} 80u {top} 80.001u 0 160u 0 160.001u {top} 240u {top} 240.001u 0 320u 0 320.001u {top} 420u {top})
vlow set012 0 pwl(0 0 80u 0 80.001u {top} 240u {top} 240.001u 0 420u 0)
vrange setrange 0 pwl(0 0 80u 0 80.001u {top} 160u {top} 160.001u 0 240u 0 240.001u {top} 320u {top} 320.001u 0 420u 0)
rtrim0 trim0 set012 1k
rtrim1 trim1 set012 1k
rtrim2 trim2 set012 1k
rtrim3 trim3 set3 1k
rrange range setrange 1k
rrange_io range_io 0 1k
rtrim3_fixed trim3_fixed vddio 1k
rtrimlow trimlow 0 1k
xtrim vddio 0 vccd range_io trim0 trim1 trim2 trim3 rst_trim maktrip
xrange vddio 0 vccd range trimlow trimlow trimlow trim3_fixed rst_range maktrip
cload_trim rst_trim 0 1p
cload_range rst_range 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vddio) v(rst_trim) v(xtrim.vref) v(xtrim.pbias) v(xtrim.xbg.xstart.armed) v(rst_range) v(xrange.vref) v(range)
echo "strap_change: transient"
tran 0.02u 420u 0 0.2u
wrdata strap_change.txt v(vddio) v(rst_trim) v(xtrim.vref) v(xtrim.pbias) v(xtrim.xbg.xstart.armed) v(rst_range) v(xrange.vref) v(range)
.endc
.end
