* bandgap amplifier offset and mirror ratios
vsup vddio 0 {vdd}

* hold ea at V_BE1 and close the loop through M2 into a bench resistor at tsel
vea ea_src 0 0.64
vi1 ea_src ea 0
xamp vddio 0 ea eb pbias pbias eb vrefraw vref o1 bandgap_amp
vi2 eb eb_load 0
rload eb_load 0 593k
vi3 vrefraw_src vrefraw 0
vvr vrefraw_src 0 0.75

* six W=2 L=10 users on pbias, as the other blocks load it
xuse vuse pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58
vuse vuse 0 1.5

.control
op
let offset_mv = 1000*(v(eb) - v(ea))
let m1_ua = -1e6*i(vi1)
let ratio_m2_m1 = i(vi2)/(-i(vi1))
let ratio_m3_m1 = -i(vi3)/(-i(vi1))
echo "bandgap_amp_offset: input offset (tsel less ea) and mirror ratios"
print offset_mv m1_ua ratio_m2_m1 ratio_m3_m1
.endc
.end
