* Rail comparator with input mux
.subckt comparator vddio vss pbias vref tap_io tap_core range above

* invert range
xrip rangeb range vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrin rangeb range vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* select the tap
* W/L 0.25 keeps the off switch leakage into the idle tap small at 125 C, where the
* idle tap may sit at 0 V with vccd absent. The on resistance only sees a gate load.
xmio tap_io rangeb inp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmcore tap_core range inp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58

* tail, W/L 0.2 copies the 1 uA branch
xtail cs pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair, wells on the common source for headroom at 0.75 V
* 300 um2 a side sets most of the offset, W/L 12 keeps the pair near weak inversion
xin1a d1 inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin1b d1 inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin1c d1 inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin1d d1 inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin1e d1 inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin1f d1 inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin2a o1 vref cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin2b o1 vref cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin2c o1 vref cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin2d o1 vref cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin2e o1 vref cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin2f o1 vref cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* mirror load
* W/L 0.05 in strong inversion keeps the load offset near a third of the pair's.
* The gate area is kept small because the mirror pole sits on the signal path.
xld1 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld2 o1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* gain limit, a diode on each side
* A W/L of 0.021 takes about 30 % of the branch current and holds the first stage
* gain near 12, so o1 follows a slow ramp instead of lagging it by microseconds.
xlim1a d1 d1 lim1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlim1b lim1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlim2a o1 o1 lim2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlim2b lim2 o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 as=0.122 ad=0.122 ps=1.42 pd=1.42

* second stage into the summing node
* The two NMOS see d1 and o1, which sit at the same level at balance, so the
* balance does not depend on bias current ratios over process and temperature.
* Small gates keep the o1 and d1 poles fast.
xs2a mirror d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=12 as=0.174 ad=0.174 ps=1.78 pd=1.78
xs2b sum o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=12 as=0.174 ad=0.174 ps=1.78 pd=1.78
xs2c mirror mirror vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2d sum mirror vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58

* third stage, 0.125 uA load
xs3p gate pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs3n gate sum vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58

* clamp followers on the summing node
* The followers hold sum within tens of mV of its switching level on either side,
* so a slow ramp does not have to slew it from a rail. The source current is
* limited to 0.125 uA because it flows whenever the tap is above the trip.
xfl feed pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xfn feed gate sum vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xfp vss gate sum sum sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* output buffer
* A weak PMOS puts the first switching point near 1.5 V, below the 1.8 V that
* gate holds while the NMOS follower clamps sum just above the trip.
xb1p gateb gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1n gateb gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xb2p above gateb vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xb2n above gateb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends comparator
