* bandgap core resistor ratios
* The pnp emitters sit at 0.3 V or below, where they carry less than 1 pA, so each
* source reads a resistor alone. The string is read between t0 and t15, because the
* segment below t15 and the bottom units end at e2, which has no port.
vgnd vss 0 0
vea ea 0 0.3
veb eb 0 0.3
vvr vrefraw 0 0.3
vt0 t0 0 0.3
vt15 t15 0 0
xcore vss ea eb vrefraw t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 bandgap_core

.control
op
let r2a = 0.3/(-i(vea))
let r2b = 0.3/(-i(veb))
let r3 = 0.3/(-i(vvr))
let r2a_r3 = r2a/r3
let r2b_r2a = r2b/r2a
let string_r3 = (0.3/(-i(vt0)))/r3
let tap8 = v(t8)/0.3
echo "bandgap_core_ratios: R2a/R3, R2b/R2a, t0 to t15 over R3, t8 share of t0 to t15"
print r2a_r3 r2b_r2a string_r3 tap8
.endc
.end
