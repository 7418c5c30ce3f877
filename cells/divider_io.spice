* VDDIO rail divider
.subckt divider_io vddio vss tap_io rail_low

* upper leg of 65 units
* L 69.7 um of the 0.69 um wide resistor gives a 33.3 kOhm unit, 90 units make
* 3.0 MOhm. The 0.35 um width put the ratio mismatch at the 0.10 % limit.
xru1 vddio nu1 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru2 nu1 nu2 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru3 nu2 nu3 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru4 nu3 nu4 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru5 nu4 nu5 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru6 nu5 nu6 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru7 nu6 nu7 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru8 nu7 nu8 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru9 nu8 nu9 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru10 nu9 nu10 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru11 nu10 nu11 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru12 nu11 nu12 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru13 nu12 nu13 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru14 nu13 nu14 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru15 nu14 nu15 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru16 nu15 nu16 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru17 nu16 nu17 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru18 nu17 nu18 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru19 nu18 nu19 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru20 nu19 nu20 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru21 nu20 nu21 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru22 nu21 nu22 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru23 nu22 nu23 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru24 nu23 nu24 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru25 nu24 nu25 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru26 nu25 nu26 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru27 nu26 nu27 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru28 nu27 nu28 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru29 nu28 nu29 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru30 nu29 nu30 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru31 nu30 nu31 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru32 nu31 nu32 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru33 nu32 nu33 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru34 nu33 nu34 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru35 nu34 nu35 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru36 nu35 nu36 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru37 nu36 nu37 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru38 nu37 nu38 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru39 nu38 nu39 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru40 nu39 nu40 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru41 nu40 nu41 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru42 nu41 nu42 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru43 nu42 nu43 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru44 nu43 nu44 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru45 nu44 nu45 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru46 nu45 nu46 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru47 nu46 nu47 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru48 nu47 nu48 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru49 nu48 nu49 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru50 nu49 nu50 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru51 nu50 nu51 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru52 nu51 nu52 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru53 nu52 nu53 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru54 nu53 nu54 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru55 nu54 nu55 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru56 nu55 nu56 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru57 nu56 nu57 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru58 nu57 nu58 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru59 nu58 nu59 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru60 nu59 nu60 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru61 nu60 nu61 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru62 nu61 nu62 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru63 nu62 nu63 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru64 nu63 nu64 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xru65 nu64 tap_io vss sky130_fd_pr__res_high_po_0p69 l=69.7

* lower leg of 24.5 units
xrl1 tap_io nl1 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl2 nl1 nl2 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl3 nl2 nl3 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl4 nl3 nl4 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl5 nl4 nl5 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl6 nl5 nl6 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl7 nl6 nl7 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl8 nl7 nl8 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl9 nl8 nl9 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl10 nl9 nl10 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl11 nl10 nl11 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl12 nl11 nl12 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl13 nl12 nl13 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl14 nl13 nl14 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl15 nl14 nl15 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl16 nl15 nl16 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl17 nl16 nl17 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl18 nl17 nl18 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl19 nl18 nl19 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl20 nl19 nl20 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl21 nl20 nl21 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl22 nl21 nl22 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl23 nl22 nl23 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl24 nl23 nl24 vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl25 nl24 hys vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrl26 nl24 hys vss sky130_fd_pr__res_high_po_0p69 l=69.7

* hysteresis half unit
xrh1 hys vss vss sky130_fd_pr__res_high_po_0p69 l=69.7
xrh2 hys vss vss sky130_fd_pr__res_high_po_0p69 l=69.7

* hysteresis switch
* W/L 20 keeps Ron to a few per cent of the half unit at 2.4 V
xsw hys rail_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends divider_io
