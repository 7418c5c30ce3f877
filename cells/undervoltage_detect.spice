* VDDIO under-voltage detector
.subckt undervoltage_detect vddio vss collapse under

* sense, a diode-connected PMOS over 8 Mohm
* sense sits a PMOS threshold below VDDIO, and under rises once sense no longer turns
* on an NMOS: below 2.05 V at ss, -40 C, 1.73 V at tt and 1.27 V at ff, 125 C. That
* tracks the supply at which the analog blocks starve, and it needs no bandgap bias.
* 8 Mohm under sense, 12 Mohm over under and the mirror below draw about 0.6 uA at 3.3 V.
* W 2 L 2, four times the mirror below, so the mirror takes a quarter of the sense current.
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
* W 4 L 1 pulls under down against the 12 Mohm as soon as sense passes an NMOS threshold.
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
.ends undervoltage_detect
