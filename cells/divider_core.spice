* Core rail divider
.subckt divider_core vccd vss tap_core rail_low

* upper leg of 25.5 units
* L 36.7 um gives a 37.5 kOhm unit, 48 units make 1.8 MOhm
xru1 vccd nu1 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru2 nu1 nu2 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru3 nu2 nu3 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru4 nu3 nu4 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru5 nu4 nu5 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru6 nu5 nu6 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru7 nu6 nu7 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru8 nu7 nu8 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru9 nu8 nu9 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru10 nu9 nu10 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru11 nu10 nu11 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru12 nu11 nu12 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru13 nu12 nu13 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru14 nu13 nu14 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru15 nu14 nu15 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru16 nu15 nu16 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru17 nu16 nu17 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru18 nu17 nu18 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru19 nu18 nu19 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru20 nu19 nu20 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru21 nu20 nu21 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru22 nu21 nu22 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru23 nu22 nu23 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru24 nu23 nu24 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru25 nu24 nu25 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru26 nu25 tap_core vss sky130_fd_pr__res_high_po_0p35 l=36.7
xru27 nu25 tap_core vss sky130_fd_pr__res_high_po_0p35 l=36.7

* lower leg of 21.5 units
xrl1 tap_core nl1 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl2 nl1 nl2 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl3 nl2 nl3 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl4 nl3 nl4 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl5 nl4 nl5 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl6 nl5 nl6 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl7 nl6 nl7 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl8 nl7 nl8 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl9 nl8 nl9 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl10 nl9 nl10 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl11 nl10 nl11 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl12 nl11 nl12 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl13 nl12 nl13 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl14 nl13 nl14 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl15 nl14 nl15 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl16 nl15 nl16 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl17 nl16 nl17 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl18 nl17 nl18 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl19 nl18 nl19 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl20 nl19 nl20 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl21 nl20 nl21 vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl22 nl21 hys vss sky130_fd_pr__res_high_po_0p35 l=36.7
xrl23 nl21 hys vss sky130_fd_pr__res_high_po_0p35 l=36.7

* hysteresis unit
xrh1 hys vss vss sky130_fd_pr__res_high_po_0p35 l=36.7

* hysteresis switch
* W/L 20 keeps Ron under 1 % of the unit with the gate at 2.4 V
xsw hys rail_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends divider_core
