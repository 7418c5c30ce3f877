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

* hold the last supply level on peak
* The switch follows a 1 V/us fall, but lags a fall of tens of ns, and is latched
* off by collapse, so peak keeps the level that VDDIO had before it collapsed.
xpf peak collapse vddio peak sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xcp peak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* detect a collapse, an inverter run from peak with VDDIO as its input
* It fires below a VDDIO of 1.1 to 1.6 V over corners and draws no current at rest.
xdp collapse vddio peak peak sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn collapse vddio vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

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
* sense sits a PMOS threshold below VDDIO, and under rises once sense no longer turns
* on an NMOS: below 2.05 V at ss, -40 C, 1.73 V at tt and 1.27 V at ff, 125 C. That
* tracks the supply at which the analog blocks starve, and it needs no bandgap bias.
* 8 Mohm under sense, 12 Mohm over under and the mirror below draw about 0.6 uA at 3.3 V.
xuvdiode sense sense vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xuvrs1 sense sense1 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvrs2 sense1 sense2 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvrs3 sense2 sense3 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvrs4 sense3 sense4 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvrs5 sense4 sense5 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvrs6 sense5 sense6 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvrs7 sense6 sense7 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvrs8 sense7 vss vss sky130_fd_pr__res_high_po_0p35 l=1000

* hold under for a while after a collapse
* A collapse empties sense_slow through W 4 within a few ns, and it refills from VDDIO
* through 4 Mohm into 0.5 pF, 0.4 to 1 us after VDDIO is back. Until then the second
* NMOS of the under stack is off, which holds under high well past the emptying of
* every node on the release path. It draws no current at rest.
xuvrf1 vddio slow1 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvrf2 slow1 slow2 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvrf3 slow2 slow3 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvrf4 slow3 sense_slow vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvcf sense_slow vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xuvclear sense_slow collapse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* empty sense_slow also while sense is low
* The PMOS mirrors a quarter of the sense current, about 50 nA at 3.3 V, so a dip that
* stays above the collapse detector is followed by the same hold.
xuvmirror sense_n sense vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
xuvinvert sense_n sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xuvempty sense_slow sense_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* under, pulled up through 12 Mohm and down once sense and sense_slow are both high
xuvn under sense under_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xuvnslow under_stack sense_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 50 fF to VDDIO lifts under with VDDIO's return after a collapse, which the 12 Mohm
* alone does only after about 0.5 us
xuvcu under vddio sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xuvru1 vddio under1 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvru2 under1 under2 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvru3 under2 under3 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvru4 under3 under4 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvru5 under4 under5 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvru6 under5 under6 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvru7 under6 under7 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvru8 under7 under8 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvru9 under8 under9 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvru10 under9 under10 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvru11 under10 under11 vss sky130_fd_pr__res_high_po_0p35 l=1000
xuvru12 under11 under vss sky130_fd_pr__res_high_po_0p35 l=1000

* empty ready while VDDIO is under
* rst_n is asserted through ready, and ready refills only once under has fallen.
xnunder ready under vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
