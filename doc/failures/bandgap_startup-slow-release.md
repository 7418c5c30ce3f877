# Power-up release close to its limit when cold

## Case

powerup at slow_cold (ss, high resistors and capacitors, -40 C) read powerup.release_us = 42.8 us against the specification's 50 us, on the cells of commit 188e500. A probe of the same ramp on the cells before this change (schematic, build/scratch/pu-sc) shows why. VREF stays near 0 V until 13 us, 3 us after the end of the ramp, then overshoots to 1.83 V at 14.7 us and is within 1 % only from 27.1 us. The overshoot lifts VREF above the divider tap (0.917 V at 3.3 V), so rail_ok falls and the release timer starts only at about 24 us. The timer then takes 29 us at this corner.

## Cause

The start-up comparator's tail was a chain of four W 0.5 L 20 mirror copies, about 35 nA at tt, feeding the pair and 7 MOhm of res_high_po below the tail node. Once the core came alive at about 13 us, that small current took 5 us to charge the tail node and the resistor's own capacitance to the level at which the reference side conducts. kick_n stayed low meanwhile, the injector went on lifting o1 (1.41 V against 1.16 V settled), and VREF ran to 1.8 V.

## Attempts

Each attempt is a `signoff sim` run of powerup (schematic) at the three corners, release_us in us.

| Attempt | tt | slow_cold | fast_hot | Note |
|---|---|---|---|---|
| Cells before the change | 35.8 | 42.8 | 31.2 | README table, commit 188e500 |
| 1. Tail of one W 0.5 L 20 (0.14 uA), 1.72 MOhm | 32.8 | 37.2 | 29.7 | start-up lets go at 13.4 us instead of 20 us at slow_cold, VREF within 1 % at 21.2 us, peak still 1.85 V |
| 2. Attempt 1 and injector devices W 2 | 30.7 | 35.2 | | peak VREF 2.18 V at tt and 2.26 V at slow_cold, rejected (build/scratch/pu-tt3, pu-sc3) |
| 3. Attempt 1 and the timer threshold resistor 4.2 MOhm instead of 4.8 MOhm | 29.7 | 33.6 | 27.2 | kept |

## Fix

Attempt 3. The start-up comparator tail is one W 0.5 L 20 copy, four times the current, with a quarter of the resistance below it (two segments of l = 860), so the release point is unchanged: 65.7 % of nominal at tt, 27 C, 82.6 % at ss, -40 C, 2.4 V and 36.9 % at ff, 125 C, 3.6 V (benches/blocks/bandgap_release.sp, build/blocks/start-release-*), against 65.7, 84.5 and 37.3 % before. The start-up now draws 174 to 197 nA at rest instead of 64 to 78 nA. startup.settle_us reads 15.0 us at tt and 20.3 us at slow_cold.

The release timer's threshold resistor is 4.2 MOhm, so the delay is 22.0 us at tt instead of 25.0 us (benches/blocks/release_timer.sp, build/blocks/release_timer-final and release_timer-main). The release still waits for the reference: powerup.release_margin_us is 17.1, 22.4 and 15.4 us at tt, slow_cold and fast_hot, and the least release margin of the interrupt bench is 17.3, 21.9 and 14.6 us.

The own row powerup_release_margin holds release_us to 40 us at every corner, which leaves 6.4 us at slow_cold. At the crossing of ff transistors with high resistors and capacitors at 125 C and 2.4 V it reads 42.0 us and misses (doc/failures/crossing-ff-highrc-hot.md).

## Open points

VREF still overshoots to about 1.85 V for about 3 us at slow_cold, because o1 runs ahead of the mirror current while the second stage pulls pbias down. A stronger injector made it worse. A limit on the injection that acts on o1 itself was not tried.
