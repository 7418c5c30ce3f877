* VDDIO collapse detector
.subckt collapse_detect vddio vss collapse

* follow VDDIO into peak, latched off once VDDIO collapses
* The switch is on while VDDIO is healthy, so peak sits at VDDIO with no diode drop.
* W 0.5 L 20 tracks a 1 V/us fall but lags a fall of tens of ns, and the
* detector then fires.
xpf peak collapse vddio peak sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
* about 0.2 pF keeps the last VDDIO on peak through an interruption
xcp peak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* inverter run from peak with VDDIO as its input
* It fires below a VDDIO of 1.1 to 1.6 V over corners and draws no current at rest.
* W 1 L 1 on both sides skews it to a low threshold: after a 3.6 to 2.4 V step the
* NMOS has 1.5 V of overdrive against the PMOS's few hundred millivolts, so
* collapse stays low.
xdp collapse vddio peak peak sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn collapse vddio vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends collapse_detect
