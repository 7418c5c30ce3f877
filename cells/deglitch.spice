* Comparator deglitch filter
.subckt deglitch vddio vss above rail_ok rail_low

* invert above
xinp above_n above vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinn above_n above vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* charge the filter at once when above rises
* W 1 refills 0.5 pF in a few tens of ns, so a rejected glitch leaves no memory.
xchg filter above_n vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* discharge it through R while above is low
* 8 x 150 kOhm into about 0.5 pF of MIM, so rail_ok falls about 0.6 us after above
xr1 filter r1 vss sky130_fd_pr__res_high_po_0p35 l=150
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=150
xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=150
xr4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=150
xr5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=150
xr6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=150
xr7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=150
xr8 r7 discharge vss sky130_fd_pr__res_high_po_0p35 l=150
xdis discharge above_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcap filter vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Schmitt trigger, rail_low is the inverted filter
xsp1 stack_p filter vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsp2 rail_low filter stack_p vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn2 rail_low filter stack_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn1 stack_n filter vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsfp vss rail_low stack_p vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsfn vddio rail_low stack_n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* drive rail_ok
xokp rail_ok rail_low vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xokn rail_ok rail_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* empty the filter when VDDIO collapses
* The filter holds a good rail as charge through a short interruption.
xcollapse vddio vss collapse collapse_detect
xnempty filter collapse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* detect VDDIO below about 2 V
xundervoltage vddio vss collapse under undervoltage_detect

* empty the filter and pull rail_ok low while VDDIO is under
* A low rail_ok also empties the release timer through its enable gate. The rail_ok
* pull-down matters at 1.3 to 2 V, where the Schmitt trigger and buffer are weak.
xnunderf filter under vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnunderok rail_ok under vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends deglitch
