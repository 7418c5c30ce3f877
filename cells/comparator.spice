* Rail comparator with input mux
.subckt comparator vddio vss pbias vref tap_io tap_core range above

* invert range
xrip rangeb range vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrin rangeb range vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* select the tap
* L 1 um keeps the off switch leakage into the 600 kOhm tap negligible at 125 C
xmio tap_io rangeb inp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmcore tap_core range inp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* tail, one bandgap branch current
* W/L 0.2 copies the 1 uA branch from pbias
xtail cs pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair, wells on the common source for headroom at 0.75 V
* 200 um2 a side for 1.2 mV offset sigma, W/L 8 keeps the pair in weak inversion
xin1a d1 inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin1b d1 inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin1c d1 inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin1d d1 inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin2a o1 vref cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin2b o1 vref cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin2c o1 vref cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin2d o1 vref cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* mirror load, two devices in series a side
* W/L 0.05 at 40 um total length keeps the load offset near a quarter of the pair's
xld1a d1 d1 m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xld1b m1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xld2a o1 d1 m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xld2b m2 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58

* second stage
* W/L 0.1 draws 0.5 uA, and the small NMOS at the load current density keeps o1 light
xs2p o2 pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2n o2 o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=10 as=0.145 ad=0.145 ps=1.58 pd=1.58

* output inverter
xop above o2 vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xon above o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends comparator
