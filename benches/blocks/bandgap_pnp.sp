* pnp delta-VBE at equal emitter currents
vgnd vss 0 0

* Q1 alone and Q2 as eight units, 0.55 uA each, as in the core at 27 C
iq1 0 e1 0.55u
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
iq2 0 e2 0.55u
xq2_0 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
op
let delta_vbe_mv = 1000*(v(e1) - v(e2))
let vbe1_mv = 1000*v(e1)
echo "bandgap_pnp: delta-VBE of one unit against eight"
print delta_vbe_mv vbe1_mv
.endc
.end
