* Supply and bias good detector
.subckt supply_good vddio vss pbias good

* replica of the bandgap mirror leg, split in two W/L 0.1 halves
* Same L and current density as the mirror, so the same overdrive and drop-out.
xprepe emitter pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpreps sense pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58

* base-emitter reference at half the replica current
xqref vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* sense string, 4.7 Mohm
* The tap meets V_BE at 70 % of the replica current, and then the sense drain sits
* 2.5 V_BE above vss, which takes the replica out of saturation near 2.2 V at ss -40 C.
xrtop1 sense top1 vss sky130_fd_pr__res_high_po_0p35 l=930
xrtop2 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=930
xrtop3 top2 tap vss sky130_fd_pr__res_high_po_0p35 l=930
xrbot1 tap bot1 vss sky130_fd_pr__res_high_po_0p35 l=930
xrbot2 bot1 hyst vss sky130_fd_pr__res_high_po_0p35 l=930
xrhyst hyst vss vss sky130_fd_pr__res_high_po_0p35 l=100

* hysteresis switch, shorts the bottom segment while not good
xnhyst hyst good_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* comparator tail, about 0.12 uA
xptail tail pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* input pair, wells on the tail
* W 4 L 2 keeps the offset to a few mV against the 0.4 to 0.8 V inputs
xpinref decide emitter tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpinsen mirror tap tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnmir1 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnmir2 decide mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* second stage, about 0.06 uA load
xpload1 load_mid pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpload2 bad pbias load_mid vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnstage bad decide vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output pull-up fed from pbias, about 0.3 uA
* good_raw can only rise while the bias current is live.
xpup up_mid pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=10 as=0.174 ad=0.174 ps=1.78 pd=1.78
xpswitch good_raw bad up_mid vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnclear good_raw bad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* weak pull-down, 12 Mohm
* The pull-up overdrives it to near vddio, so the buffer below sees a full level.
xrpd1 good_raw pd1 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrpd2 pd1 pd2 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrpd3 pd2 pd3 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrpd4 pd3 pd4 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrpd5 pd4 pd5 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrpd6 pd5 pd6 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrpd7 pd6 pd7 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrpd8 pd7 pd8 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrpd9 pd8 pd9 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrpd10 pd9 pd10 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrpd11 pd10 pd11 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrpd12 pd11 vss vss sky130_fd_pr__res_high_po_0p35 l=1000

* output buffers
xpbuf1 good_n good_raw vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnbuf1 good_n good_raw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpbuf2 good good_n vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnbuf2 good good_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
