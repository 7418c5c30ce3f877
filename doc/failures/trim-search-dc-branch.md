# Trim search: the DC sweep of the whole macro lands on the wrong branch

## Case

The first trim search swept VDDIO downwards in DC on the whole macro and took the DC trip where rail_ok fell. At tt, 27 C, code 1000 read 2.7504 V, while the 1 mV/us ramp of trip_io reads 2.709 V at rst_n. The ramp of code 0000, started 30 mV above its DC trip, never tripped, so the trim bench failed. Each point of the sweep also needed gmin stepping, about 0.8 s a point, and the search took more than 10 minutes a run.

## Cause

Across the hysteresis band the macro has two DC solutions, because the deglitched output closes a positive loop through the divider's hysteresis switch. ngspice fell back to gmin stepping at every point (the bandgap loop, with 95 dB of gain, does not converge from the previous point within its iteration limit), and gmin stepping landed on the asserted branch as soon as it existed, at the top of the band. The figure was the rising trip, not the falling one.

## Fix

The search sweeps the bandgap, divider_io and comparator cells of the macro with rail_low held at vss, as in the released state, and takes the trip where the comparator output falls. VREF is checked on every point, so a sweep that falls into the bandgap's dead zone fails. Coarse sweeps find codes 0000 and 1111 only, the codes between are predicted on the line through them and swept in 1 mV steps within 8 mV of the prediction, and a code outside its window is swept again over 60 mV. At temperatures other than 27 C, and in glitch, only the codes predicted within 1.5 steps of 2.70 V are swept.

## Ramp scatter

With the default reltol of 1e-3, the ramp trips of neighbouring codes scattered by about 0.3 mV, and trim.step_max_mv read 22.15 mV at tt, 27 C against 22 mV, while DC sweeps in 0.1 mV steps gave steps of 21.6 to 21.7 mV for codes 1001 to 1100. With reltol 1e-4 in the ramps the same four codes give 21.70, 21.63 and 21.69 mV (schematic, tt, 27 C).
A residual scatter remains: moving the coarse sweep centres by 0.4 mV shifts the ramp windows and moved trim.step_max_mv at tt, 27 C from 21.734 to 21.681 mV.
