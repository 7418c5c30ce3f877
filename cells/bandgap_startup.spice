* Bandgap start-up
.subckt bandgap_startup vddio vss pbias

* replica of the mirror at W/L 0.0125, about 60 nA
xra r1 pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xrb sense pbias r1 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* sense resistor, 11 MOhm
xrs0 sense rs1 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrs1 rs1 rs2 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrs2 rs2 rs3 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrs3 rs3 rs4 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrs4 rs4 rs5 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrs5 rs5 rs6 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrs6 rs6 rs7 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrs7 rs7 rs8 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrs8 rs8 rs9 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrs9 rs9 rs10 vss sky130_fd_pr__res_high_po_0p35 l=1000
xrs10 rs10 vss vss sky130_fd_pr__res_high_po_0p35 l=1000

* threshold inverter, pulled up by a weaker replica
xpa k1 pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpb k2 pbias k1 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpc k3 pbias k2 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpd kick pbias k3 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmi kick sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* The replica is off while pbias sits at VDDIO, so the capacitor to VDDIO raises kick on every
* supply rise, including the recovery from a dip.
xck kick vddio sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* pull the mirror gates down
xms pbias kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends bandgap_startup
