* Release delay timer
.subckt release_timer vddio vss pbias good rail_ok done

* enable gate
xpen1 enable_n good vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpen2 enable_n rail_ok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnen1 enable_n good enable_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnen2 enable_stack rail_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* charge current, about 0.12 uA
* W/L 0.025 of the 0.2 reference; the threshold leg has the same geometry so the ratio tracks
xpchg ramp pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* timing capacitor, 5 x 1.01 pF
xcap1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23 l=22
xcap2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23 l=22
xcap3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23 l=22
xcap4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23 l=22
xcap5 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23 l=22

* discharge switch
* W 2 empties 5 pF from 3.6 V in tens of ns
xndis ramp enable_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* empty the capacitor when VDDIO collapses
* The 5 pF keeps its charge through a short interruption, so the delay would not
* start again. W 4 empties it from 3.6 V within the 100 ns interruption.
xcollapse vddio vss collapse collapse_detect
xnempty ramp collapse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* threshold, the charge current into 3.5 Mohm
* The delay is R C, so the pbias current cancels to first order, but it grows by a
* third at ff, 125 C with high R and C, where the start-up is also slowest. 3.5 Mohm
* gives 18 us at tt, so that power-up release stays inside 40 us there, while every
* release still follows a settled reference by more than 9 us.
xpthr threshold pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xrthr1 threshold thr1 vss sky130_fd_pr__res_high_po_0p35 l=875
xrthr2 thr1 thr2 vss sky130_fd_pr__res_high_po_0p35 l=875
xrthr3 thr2 thr3 vss sky130_fd_pr__res_high_po_0p35 l=875
xrthr4 thr3 vss vss sky130_fd_pr__res_high_po_0p35 l=875

* comparator tail, about 0.06 uA from two stacked W/L 0.025 devices
xptail1 tail_mid pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xptail2 tail pbias tail_mid vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* input pair, wells on the tail
xpin1 mirror ramp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpin2 stage1 threshold tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnmir1 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnmir2 stage1 mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* second stage, about 0.06 uA load so it draws no crowbar current on the slow ramp
xpload1 load_mid pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpload2 charged_n pbias load_mid vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnstage charged_n stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output gate, done = not charged_n and not enable_n
xpout1 done_stack charged_n vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpout2 done enable_n done_stack vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnout1 done charged_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnout2 done enable_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
