* Bandgap amplifier and mirror
.subckt bandgap_amp vddio vss ea tsel aout pbias eb vrefraw vref o1

* mirror into the core and R3
* Two 9.5/20 devices in series carry the 1.08 uA branch current while a W=2 L=10 copy at pbias
* carries 1.0 uA. 380 um2 a device for 0.2 % matching.
xm1a m1 pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=9.5 l=20 as=2.755 ad=2.755 ps=19.58 pd=19.58
xm1b ea pbias m1 vddio sky130_fd_pr__pfet_g5v0d10v5 w=9.5 l=20 as=2.755 ad=2.755 ps=19.58 pd=19.58
xm2a m2 pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=9.5 l=20 as=2.755 ad=2.755 ps=19.58 pd=19.58
xm2b eb pbias m2 vddio sky130_fd_pr__pfet_g5v0d10v5 w=9.5 l=20 as=2.755 ad=2.755 ps=19.58 pd=19.58
xm3a m3 pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=9.5 l=20 as=2.755 ad=2.755 ps=19.58 pd=19.58
xm3b vrefraw pbias m3 vddio sky130_fd_pr__pfet_g5v0d10v5 w=9.5 l=20 as=2.755 ad=2.755 ps=19.58 pd=19.58

* tail, 0.8 uA
xtail cs pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=20 as=0.928 ad=0.928 ps=6.98 pd=6.98

* input pair, wells on the common source
* 1400 um2 a side, because the offset scales the PTAT term and with it every trim step.
* Two parallel stacks of 2800 um2 a side gave 0.30 mV, but the loop then ran into a
* relaxation cycle on a fast supply ramp. W/L 3.5 keeps the pair in weak inversion, which
* saves the headroom that the 0.78 V input leaves at 2.4 V, ss, -40 C.
* ea drives the diode side, so a rise of tsel above ea lifts aout and cuts the mirror current.
xina d1 ea cs cs sky130_fd_pr__pfet_g5v0d10v5 w=70 l=20 as=20.3 ad=20.3 ps=140.58 pd=140.58
xinb o1 tsel cs cs sky130_fd_pr__pfet_g5v0d10v5 w=70 l=20 as=20.3 ad=20.3 ps=140.58 pd=140.58

* mirror load, two devices in series a side
* W/L 0.075 puts the load in moderate inversion, so its offset stays near a third of the pair's
xlda d1 d1 ld1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 as=0.87 ad=0.87 ps=6.58 pd=6.58
xldb ld1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 as=0.87 ad=0.87 ps=6.58 pd=6.58
xldc o1 d1 ld2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 as=0.87 ad=0.87 ps=6.58 pd=6.58
xldd ld2 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 as=0.87 ad=0.87 ps=6.58 pd=6.58

* second stage, 2.3 uA into the diode-connected xp2, which is the mirror master
* 2.3 uA buys the xp2 transconductance that puts the pbias pole, loaded by every
* mirror gate, above the loop's unity gain. o1 sits 12 mV below d1 at tt.
xn2a aout o1 n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=20 as=5.22 ad=5.22 ps=36.58 pd=36.58
xn2b n2 o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=20 as=5.22 ad=5.22 ps=36.58 pd=36.58
xp2 aout pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=9.6 l=20 as=2.784 ad=2.784 ps=19.78 pd=19.78

* compensation, o1 to vss
* o1 drives an NMOS whose source is vss, so its capacitor returns to vss and holds the
* second stage current through a supply step; the diode-connected xp2 then carries
* pbias with VDDIO at once. A Miller capacitor to pbias would inject C dV/dt into o1.
* 5 pF sets the dominant pole at o1.
xcc o1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ripple shunts on the mirror drains
* Supply ripple reaches ea and vrefraw through the mirror drains and is rectified in the
* pnp junctions, mostly in Q1. 4 pF holds ea to about 1.5 mV peak to peak under 200 mV of
* 20 MHz ripple. eb has no shunt, because eb feeds the negative path through the tap and
* must stay faster than ea. Even 0.25 pF on eb deepened the undershoot after a start-up
* kick below the cold release level, so the start-up fired again and again for 60 us at
* ss, -40 C, 3.6 V with low R and C.
xcea ea vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcvr vrefraw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* VREF filter
xrf vrefraw vref vss sky130_fd_pr__res_high_po_0p35 l=400
xcf vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends bandgap_amp
