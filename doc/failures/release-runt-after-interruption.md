# Reset released with a wrong reference after a short interruption

## Case

VDDIO range, tt, 27 C: VDDIO falls from 3.3 V to 0 V in 10 ns, stays there for 100 ns and returns in 10 ns. rst_n came back released at once, while VREF was between 0.44 and 0.88 V, fell about 1.5 us later and was released properly about 30 us after that. A 300 ns interruption and the startup bench's 1 us dip to 0.5 V gave shorter runts on both ranges. The interrupt bench on the cells before the fix (schematic, tt, run folder build/old/build/sim/interrupt-tt) gives interrupt.runt_ns = 1552.5 on both ranges, with the release 10.7 to 11.0 us before VREF was within 1 %.

## Cause

The released state is held as charge, not by a bias current. Within 100 ns good_raw (12 MOhm to vss), the 0.5 pF deglitch filter and the 5 pF timer capacitor lose little, and every gate after them sits between 0.4 and 0.8 V. When VDDIO returns, the mirror gates lag VDDIO, so every pbias source is fully on for a moment, and good, rail_ok and done all read high before any analog block has decided.

## Attempts

1. A detector in each of supply_good, deglitch and release_timer that empties good_raw, the filter and the timer capacitor, and in reset_logic a clear node charged from the detector through a PMOS pass switch and drained by a long NMOS after VDDIO returns. It met the row at tt. At slow_cold the 0.1 us interruption to 0.5 V left a 4.8 ns runt at 26 % of VDDIO on the core range (build/scratch/int-sc). The pass switch had 1.4 V of gate drive at ss, -40 C, and the clear node took a third of the charge of peak, so clear reached only 0.93 V and the release stack opened while good, done and rail_ok were still settling.
2. The fix below. interrupt.runt_ns is 0 at tt, slow_cold and fast_hot.

## Fix

Each cell on the release path now clears its own state when VDDIO collapses, with the detector of the start-up (peak held through a long PMOS, an inverter run from peak with VDDIO as its input). It draws no current at rest and fires below a VDDIO of 1.1 to 1.6 V.

| Cell | Cleared node |
|---|---|
| supply_good | good_raw, through a W 1 NMOS |
| deglitch | filter, through a W 1 NMOS |
| release_timer | ramp, through a W 4 NMOS |
| reset_logic | rst_n through a W 4 NMOS, and ready through a W 1 NMOS |

ready is refilled from VDDIO through 2.5 MOhm into 200 fF. Until it passes the NMOS threshold, about 0.15 to 0.3 us after VDDIO returns, a fourth NMOS in the release stack is off and a PMOS holds hold at VDDIO. 50 fF from hold to VDDIO lifts hold with a fast return. The gates of the release path settle within about 10 ns at slow_cold, so ready covers them several times over, and the timer then runs its full delay from an empty capacitor.

The interrupt bench (`signoff sim`, schematic) gives these figures.

| Corner | runt_ns | Highest rst_n in a window (% of VDDIO) | Least release margin (us) |
|---|---|---|---|
| tt | 0 | 0.065 | 17.3 |
| slow_cold | 0 | 0.060 | 21.9 |
| fast_hot | 0 | 0.087 | 14.6 |
