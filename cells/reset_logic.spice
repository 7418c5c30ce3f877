* Reset gate and output driver
.subckt reset_logic vddio vss rail_ok good done rst_n

* hold pull-up, 3.3 Mohm so about 1 uA flows while released at 3.3 V
* It keeps hold at vddio when no input is valid and the PMOS pull-ups are below threshold.
xrh1 vddio hold1 vss sky130_fd_pr__res_high_po_0p35 l=1100
xrh2 hold1 hold2 vss sky130_fd_pr__res_high_po_0p35 l=1100
xrh3 hold2 hold vss sky130_fd_pr__res_high_po_0p35 l=1100

* assert pull-ups
* W 1 charges the driver gates in a few ns
xpok hold rail_ok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpgood hold good vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdone hold done vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* release stack
* W 2 per device beats the hold resistor by far at 2.4 V
xnok hold rail_ok stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xngood stack1 good stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xndone stack2 done stack3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output driver into 1 pF
* NMOS W 4 holds rst_n low at 1.2 V against the PMOS leakage at 125 C
xnout rst_n hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* PMOS W 6 gives a rise time of a few ns into 1 pF at 2.4 V
xpout rst_n hold vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* detect a VDDIO collapse
* peak keeps the level that VDDIO had before it collapsed, and collapse rises
* below a VDDIO of 1.1 to 1.6 V.
xcollapse vddio vss collapse collapse_detect

* assert rst_n while VDDIO is collapsed
* W 4 empties the 1 pF load well within the 100 ns interruption, so rst_n is low
* before VDDIO comes back through 1.2 V.
xnrst rst_n collapse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* empty ready on a collapse, refill it from VDDIO through 2.5 Mohm
* ready rises with a time constant near 0.5 us after VDDIO returns, and draws no
* current once it is at VDDIO.
xnready ready collapse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrready1 vddio ready1 vss sky130_fd_pr__res_high_po_0p35 l=1250
xrready2 ready1 ready vss sky130_fd_pr__res_high_po_0p35 l=1250
xcready ready vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* hold rst_n asserted until ready
* Gates of the release path come back from a collapse in no defined state, and
* settle within tens of ns. Until ready passes the NMOS threshold the stack is
* open and hold is pulled up. 50 fF to VDDIO lifts hold with a fast supply return.
xnstack stack3 ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpready hold ready vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xchold hold vddio sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* detect VDDIO below about 2 V
xundervoltage vddio vss collapse under undervoltage_detect

* empty ready while VDDIO is under
* rst_n is asserted through ready, and ready refills only once under has fallen.
xnunder ready under vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
