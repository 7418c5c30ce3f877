# Late core-range assert and late release at ff, high R and C, 125 C, 2.4 V

## Case

The crossing ff_highrc_hot_2v4 of doc/crossings.rst (ff transistors, high resistors and capacitors, 125 C, 2.4 V, schematic, build/crossings) misses two rows on the cells of commit cb4fd76.

- function reads 11 errors, all on the core-range macro in the brown-out dip of the profile. VDDIO falls at 1 V/us from 3.3 V to 1.9 V and passes 2.0 V at 581.3 us. The checker wants rst_n asserted 5 us later. It falls below 20 % of VDDIO at 587.4 us, 1.1 us late. The same profile on the cells of main asserts it at 586.6 us (3 errors), so the case was already close before the release path changed.
- powerup reads release_us 42.0 us against the own row powerup_release_margin (at most 40 us). The specification's 50 us (powerup_release) is met, and the release comes 25.5 us after the reference is within 1 %. startup.settle_us is 24.9 us at this crossing, the longest of all corners and crossings, and the release delay is longest with high resistors and capacitors.

## Cause

On the core range with vccd good, only supply_good asserts rst_n in the dip. A probe of the dip alone on the core-range macro at this crossing (schematic, build/scratch/dip-ffh) shows that supply_good's threshold has fallen to about 1.95 V. At 1.9 V its two branch voltages differ by only 6 mV (node1 0.442 V, node2 0.436 V), so the pair, on its 0.12 uA tail, takes about 5 us to pull decide from 1.17 V down to the 0.5 V at which bad rises. good falls at 86.9 us, 5.5 us after the dip reaches 1.9 V. doc/failures/supply_good-hot-threshold.md gives a turn-on between 2.04 and 2.31 V over the three locked corners, and the function profile expects the turn-off at 2.0 V or above. At this crossing the turn-off lies near 1.95 V.

The second case adds the slow hot start-up to the longest release delay. It was not probed further.

## Attempts

The cells of commit 3858d7b, with the bandgap core simulated from its extracted layout (`make layout`, then `signoff sim crossings/maktrip_crossings.toml BENCH --corner CORNER --samples 0`), read 2 errors in function (errors_core 2, rst_n low 5.13 us after VDDIO passes 2.0 V) and 42.6 us in powerup (release_margin_us 22.0, startup.settle_us 26.6) at this crossing. A slow dip of VDDIO from 2.5 to 1.8 V and back at 2 mV/us on the core-range macro shows supply_good turning off at 1.958 V here and turning on at 2.286 V at slow_cold. Over that span node1 and node2 fall from 0.78 V to 0.44 V, while the raise stays at 1.22 V and the leg's source-drain voltage moves by only 50 mV, so the spread is the V_BE of the pair (schematic with the extracted core, run folders build/x/sgdip-0 and build/x/pu-0).

| Attempt | Case | Change | Figures at ff_highrc_hot_2v4 |
|---|---|---|---|
| 1 | function | supply_good comparator tail W 1 instead of W 0.5 (0.24 uA) | errors 0, rst_n low 3.39 us after VDDIO passes 2.0 V |
| 1 | powerup | release timer threshold resistor 3.5 MOhm instead of 4.2 MOhm | release_us 37.7, release_margin_us 17.1 |

With attempt 1 the turn-off of supply_good moves to 1.962 V here and the turn-on to 2.278 V at slow_cold, because the faster pair lags the slow ramp less (build/x/sgdip-1). The spread of the threshold itself is unchanged. The current thresholds of supply_good_current.sp move by at most 1 % of nominal, and the largest good in the low-supply holds of supply_good.sp stays below 3 uV at tt, ss and ff (scripts/blocksim, build/x/blocks). supply_good draws 1.40 uA instead of 1.27 uA at tt. The faster pair also turns good off while VREF undershoots to 0.61 V after the start-up at tt, so the timer restarts at 23.8 us there, and powerup.release_us at tt reads 32.0 us instead of 31.3 us.

## Fix

Attempt 1 mends both cases. The function bench reads 0 errors at tt, slow_cold, fast_hot and at all four crossings (build/x/function-1all). powerup reads the figures below, with the release after a settled reference by 9.7 us or more (build/x/pui-1).

| Corner | release_us | release_margin_us |
|---|---|---|
| tt | 32.0 | 13.5 |
| slow_cold | 35.1 | 18.1 |
| fast_hot | 25.1 | 10.2 |
| ss_cold_2v4 | 28.7 | 12.6 |
| ff_hot_2v4 | 31.0 | 13.4 |
| ss_lowrc_cold_3v6 | 37.2 | 9.7 |
| ff_highrc_hot_2v4 | 37.7 | 17.1 |

No row of signoff/maktrip.toml can hold these cases. A row's `at` key sets the temperature, the supply or a load at each corner, but not the transistor or R and C corner, and a crossing added as a corner of that configuration would run every locked row there. The cases are kept by `make crossings`.

The threshold spread over temperature (about 0.33 V of V_BE) is still there. A raise that rises with temperature would widen the margin at both ends and was not tried.
