* Supply and bias good detector
.subckt supply_good vddio vss pbias good

* copy the bandgap mirror leg twice
* W/L 0.08 gives the leg's own overdrive at about 0.35 uA each. W 1.6 L 20 for matching.
xpleg1 node1 pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=20 as=0.464 ad=0.464 ps=3.78 pd=3.78
xpleg2 raised pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=20 as=0.464 ad=0.464 ps=3.78 pd=3.78

* raise the second leg drain by 1.3 V
* This leg starves once VDDIO comes within the raise, node2 and its saturation
* voltage, which puts the supply threshold between 2.0 and 2.35 V.
xrraise1 raised raise1 vss sky130_fd_pr__res_high_po_0p35 l=1220
xrraise2 raise1 raise2 vss sky130_fd_pr__res_high_po_0p35 l=1220
xrraise3 raise2 raise3 vss sky130_fd_pr__res_high_po_0p35 l=1220
* 60 um sets 35 mV of hysteresis
xrhyst raise3 node2 vss sky130_fd_pr__res_high_po_0p35 l=60

* short the hysteresis segment while good
xnhyst raise3 good node2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* check the leg current with a Banba pair
* node2 rises above node1 only when both legs carry more than about 70 % of
* nominal. That crossing is a bandgap current, so it tracks the core over
* temperature. R2 of the second branch is 3 % low, so the pair reads not good
* across the dead zone where neither pnp conducts.
xq1 vss vss node1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2a1 node1 r2a1 vss sky130_fd_pr__res_high_po_0p35 l=1065
xr2a2 r2a1 r2a2 vss sky130_fd_pr__res_high_po_0p35 l=1065
xr2a3 r2a2 r2a3 vss sky130_fd_pr__res_high_po_0p35 l=1065
xr2a4 r2a3 vss vss sky130_fd_pr__res_high_po_0p35 l=1065

* 4:1 pnp area, R1 255 kohm sets the PTAT share near half at the crossing
xr1 node2 emitter4 vss sky130_fd_pr__res_high_po_0p35 l=255
xq4a vss vss emitter4 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4b vss vss emitter4 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4c vss vss emitter4 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4d vss vss emitter4 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2b1 node2 r2b1 vss sky130_fd_pr__res_high_po_0p35 l=1033
xr2b2 r2b1 r2b2 vss sky130_fd_pr__res_high_po_0p35 l=1033
xr2b3 r2b2 r2b3 vss sky130_fd_pr__res_high_po_0p35 l=1033
xr2b4 r2b3 vss vss sky130_fd_pr__res_high_po_0p35 l=1033

* bias the comparator tail at 0.24 uA
* W 1 doubles the slew of decide, so a brown-out only 50 mV below the supply
* threshold at ff, 125 C with high R and C still asserts reset within 5 us.
xptail tail pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* compare node2 with node1, wells on the tail
* node2 less node1 moves only about 0.06 mV a millivolt of VDDIO near the threshold, so
* every millivolt of offset moves the threshold by about 16 mV. W 16 L 8 and the W 4 L 16
* load (128 and 64 um2) hold the threshold's sigma near 29 mV at ss, -40 C, where W 8 L 4
* and W 2 L 8 gave 57 mV and let the rising threshold pass 2.4 V.
xpin1 decide node1 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xpin2 mirror node2 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xnmir1 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnmir2 decide mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58

* hold decide low while the supply ramps
* The drain junction of xpin1 couples decide up with the tail, and at low supply
* the starved pair takes far longer than 200 us to pull it back. 32 fF to vss
* swamps that junction, so decide starts and stays low until the pair works.
xcdecide decide vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* gain stage with a 0.06 uA load
xpload1 load_mid pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpload2 bad pbias load_mid vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnstage bad decide vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pull good_raw up from pbias, 0.18 uA
* good_raw can only rise while the bias current is live.
xpup up_mid pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=14 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpswitch good_raw bad up_mid vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnclear good_raw bad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* hold good_raw low at zero bias, 12 Mohm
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

* clear good_raw when VDDIO collapses
* good_raw is held as charge through a short interruption, and would read good when
* VDDIO returns.
xcollapse vddio vss collapse collapse_detect
xnempty good_raw collapse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* buffer to a full level
* The first inverter is long on both sides. good_raw tops out near I R, up to
* 0.8 V under vddio, where a short pull-up would draw a crowbar current, and
* at 1.2 V supply good_raw can sit near 0.4 V, which a short pull-down reads high.
xpbuf1 good_n good_raw vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=10 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnbuf1 good_n good_raw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=10 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpbuf2 good good_n vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnbuf2 good good_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* detect VDDIO below about 2 V
xundervoltage vddio vss collapse under undervoltage_detect

* pull decide and good_raw low while VDDIO is under
* At a deep brown-out when cold the pair starves and decide would keep its last level
* as charge.
xnunderd decide under vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnunderg good_raw under vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
