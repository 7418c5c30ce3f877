* maktrip power-up with a plateau
* VDDIO rises in 10 us to a plateau of 1.2, 1.4, 1.6, 1.8 or 2.0 V, stays there for
* 200 us, then rises at 1 V/us to 3.3 V. One VDDIO-range macro a plateau.
.param top=3.3
vp1 s1 0 pwl(0 0 10u 1.2 210u 1.2 {210u+(top-1.2)*1u} {top} 400u {top})
vp2 s2 0 pwl(0 0 10u 1.4 210u 1.4 {210u+(top-1.4)*1u} {top} 400u {top})
vp3 s3 0 pwl(0 0 10u 1.6 210u 1.6 {210u+(top-1.6)*1u} {top} 400u {top})
vp4 s4 0 pwl(0 0 10u 1.8 210u 1.8 {210u+(top-1.8)*1u} {top} 400u {top})
vp5 s5 0 pwl(0 0 10u 2.0 210u 2.0 {210u+(top-2.0)*1u} {top} 400u {top})
rp1 s1 vddio1 10
rp2 s2 vddio2 10
rp3 s3 vddio3 10
rp4 s4 vddio4 10
rp5 s5 vddio5 10
vcore core 0 1.8
rcore core vccd 10
rlow low 0 1k
rt1 t1 vddio1 1k
rt2 t2 vddio2 1k
rt3 t3 vddio3 1k
rt4 t4 vddio4 1k
rt5 t5 vddio5 1k
x1 vddio1 0 vccd low low low low t1 rst1 maktrip
x2 vddio2 0 vccd low low low low t2 rst2 maktrip
x3 vddio3 0 vccd low low low low t3 rst3 maktrip
x4 vddio4 0 vccd low low low low t4 rst4 maktrip
x5 vddio5 0 vccd low low low low t5 rst5 maktrip
cl1 rst1 0 1p
cl2 rst2 0 1p
cl3 rst3 0 1p
cl4 rst4 0 1p
cl5 rst5 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vddio1) v(rst1) v(x1.vref) v(x1.xbg.xstart.armed) v(vddio2) v(rst2) v(x2.vref) v(x2.xbg.xstart.armed) v(vddio3) v(rst3) v(x3.vref) v(x3.xbg.xstart.armed) v(vddio4) v(rst4) v(x4.vref) v(x4.xbg.xstart.armed) v(vddio5) v(rst5) v(x5.vref) v(x5.xbg.xstart.armed)
echo "plateau_start: transient"
tran 0.05u 400u 0 0.2u
wrdata plateau_start.txt v(vddio1) v(rst1) v(x1.vref) v(x1.xbg.xstart.armed) v(vddio2) v(rst2) v(x2.vref) v(x2.xbg.xstart.armed) v(vddio3) v(rst3) v(x3.vref) v(x3.xbg.xstart.armed) v(vddio4) v(rst4) v(x4.vref) v(x4.xbg.xstart.armed) v(vddio5) v(rst5) v(x5.vref) v(x5.xbg.xstart.armed)
.endc
.end
