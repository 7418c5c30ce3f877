* Bandgap start-up
.subckt bandgap_startup vddio vss pbias vrefraw o1

* bias the reference pnp from the mirror
* Four W 0.5 L 20 in series copy about 1/40 of the mirror current, 35 nA at tt.
* One unit at that current sits near V_BE1 less V_T ln 15.
xl1 l1 pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xl2 l2 pbias l1 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xl3 l3 pbias l2 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xl4 vbe pbias l3 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xqr vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40

* bias the comparator tail from the mirror, 0.14 uA at tt
* A weaker tail took 5 us at ss, -40 C to charge the tail node and the resistor
* below it once the core came alive, and the push ran on meanwhile, so VREF rose to 1.8 V.
xt1 tail pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* compare vrefraw with vbe, wells on the sources
* The 1.72 MOhm in the vrefraw leg drops half the tail current, 0.12 V at nominal, so
* the start-up lets go once the current share p meets p (0.75 V + 0.12 V) > vbe.
* Because vbe is a V_BE, the release follows the dead zone edge: 66 % of nominal at
* 27 C, 84 % at -40 C and 37 % at 125 C, alike at tt, ss and ff. W 2 L 4 keeps the
* offset to a few millivolts against the 0.15 V or more that the pair sees at nominal.
xca ref vbe tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrd0 tail dg1 vss sky130_fd_pr__res_high_po_0p35 l=860
xrd1 dg1 deg vss sky130_fd_pr__res_high_po_0p35 l=860
xcb want vrefraw deg deg sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xna ref ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnb want ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* lift want while the start-up is armed
* armed_n follows VDDIO only while armed is low, which it is from a cold start and
* after a supply collapse. A supply step while running leaves armed_n at vss, so
* want and the injector stay quiet. The comparator has no tail current before the
* mirror starts, so the 32 fF lift is what holds kick_n low until it decides.
xcw want armed_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* armed latch
* The inverter is skewed to a low threshold, so armed may lag a 10 ns supply step by
* a volt without lifting armed_n. 100 fF to vss keeps armed low on a cold ramp.
xai armed_n armed vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
xan armed_n armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xak armed armed_n vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
xcarm armed vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* set armed once the start-up lets go, from a mirror copy
xas1 set pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xas2 armed kick_n set vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* detect a VDDIO collapse
* collapse stays low through a 3.6 to 2.4 V step, so such a step leaves the
* start-up disarmed.
xcollapse vddio vss collapse collapse_detect

* re-arm on a collapse
xar armed collapse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pull kick_n low while want is high
* W 10 L 1, because want reaches only about 0.8 V at ss, -40 C and 2.4 V.
xmg kick_n want vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* about 0.14 uA at nominal, and no current once kick_n sits at VDDIO
xpu kick_n pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* lift o1, so the second stage pulls the mirror gates down
* The start-up drives the amplifier's integrating node instead of pbias, so the
* amplifier is not left cut off when the start-up lets go. W 1 L 40 lifts the 5 pF on
* o1 fast enough for VREF to settle in 19.7 us at ss, -40 C, 2.4 V (29.0 us with W 0.5).
xinj1 inj kick_n vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinj2 o1 kick_n inj vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends bandgap_startup
