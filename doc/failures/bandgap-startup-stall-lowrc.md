# Bandgap start-up cycles at ss, low R and C, -40 C, 3.6 V

## Case

At the crossing ss_lowrc_cold_3v6 (ss transistors, low resistors and capacitors, -40 C, VDDIO 3.6 V) the startup bench missed bandgap_startup (at most 40 us). `signoff sim crossings/maktrip_crossings.toml startup --corner ss_lowrc_cold_3v6 --samples 0 --schematic` read settle_fast_us 67.5 and settle_dip_us 43.7 (build/x/su-1). The bench's coarse record of VREF shows an overshoot to 1.85 V at 8 us, then VREF near 0.59 V from 15 to 60 us before it settles at 0.748 V. The dip macro behaves the same way after its supply dip. The cells before the ripple shunts on ea, eb and vrefraw and before the W 70 L 20 amplifier pair settled in 14.5 us at this crossing.

## Cause

VREF does not sit at 0.59 V. A probe of the fast ramp alone (build/x/probe0, o1, pbias, ea, eb, tsel, vrefraw, want, kick_n and armed saved) shows a relaxation cycle of about 5 us, which a coarse look at the bench record reads as a plateau. Each cycle runs as follows.

1. The start-up comparator finds vrefraw below its release level (about 84 % of nominal at -40 C) and pulls kick_n low. The injector lifts o1 to about 1.45 V, against 1.20 V settled, and vrefraw overshoots to 1.4 V.
2. The amplifier answers the overshoot and pulls o1 down to about 1.10 V. The mirror current, and with it the amplifier tail, falls below nominal.
3. With a starved tail, o1 climbs back at about 0.05 V/us. vrefraw meanwhile falls to 0.55 V, below the release level, and the start-up fires again.

The comparator stays live after the armed latch sets (armed only gates the lift on want), so every undershoot below the release level restarts the cycle. The cycle ends only when an undershoot happens to stay above the release level (at 55 us in the probe).

The depth of the undershoot depends on how fast eb follows ea. eb feeds the negative path through the tap. Its 0.25 pF ripple shunt slowed it enough that the first undershoot reached 0.536 V, just below the release level. Without the shunt the same undershoot stops at 0.588 V. The cycle is not a small-signal instability, because the loop bench shows about 80 degrees of margin. The sweeps below are on the probe deck (fast ramp only, schematic, 100 us), VREF within 1 % of its final value, counted from t = 0.

| Change | ss_lowrc_cold_3v6 (us) | slow_cold (us) | ff_highrc_hot_2v4 (us) |
|---|---|---|---|
| None | 58.9 | 26.8 | 23.8 |
| No capacitor on eb | 16.5 | 25.9 | 24.4 |
| 0.1 pF on eb | 19.2 | 26.2 | 24.4 |
| 0.5 pF on eb | no settling in 100 us | | |
| 6 pF on ea | 16.3 | 27.2 | 29.3 |
| 2 pF on ea | no settling in 100 us | | |
| Injector W 0.5 | 16.0 | 37.7 | 37.4 |
| Injector W 0.75 | 20.6 | 31.0 | 27.1 |
| Comparator resistors l = 1100 (lower release level) | 19.8 | 26.3 | 24.3 |
| Amplifier tail W 6.4 | no settling in 100 us | | |

A lower release level would also break the cycle, but the release level at -40 C follows the dead zone edge (doc/failures/bandgap-startup-dead-zone.md) and must not move down. A weaker injector slows the start at slow_cold and at the hot crossings. A larger capacitor on ea slows the hot start-up by about 5 us, which the power-up release at ff_highrc_hot_2v4 (37.7 us against 40 us) cannot afford.

## Attempts

Every run is `signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1` with the bandgap core from its extracted layout (`make layout`) unless marked schematic, one run folder each under build/x.

| Attempt | Change | Run | Figures |
|---|---|---|---|
| 1 | The 0.25 pF MiM capacitor on eb (xceb) removed | startup, ss_lowrc_cold_3v6 (a1-su-lowrc) | settle_fast_us 17.7, settle_dip_us 23.6 |
| 1 | | startup, ss_lowrc_cold_3v6, schematic (a1-su-lowrc-sch) | settle_fast_us 14.6, settle_dip_us 17.5 |
| 1 | | glitch, tt (a1-gl-tt) | vref_shift_mv -3.89 |

## Fix

Attempt 1. eb has no ripple shunt, so it follows ea during the start-up and the undershoot after a kick stays above the release level. The 4 pF on ea and the 1 pF on vrefraw remain, and Q1 at ea does most of the rectification, so the ripple fix holds. The second MiM capacitor named xca in bandgap_startup (on armed) is now xcarm, because the comparator PMOS has the same instance name.

The checks after the change, on the cells of commit 96b196b, are listed below.

| Bench | Corner | Figure | Value | Limit |
|---|---|---|---|---|
| startup | tt | settle_us | 20.1 | at most 40 |
| startup | slow_cold | settle_us | 24.9 | at most 40 |
| startup | fast_hot | settle_us | 15.6 | at most 40 |
| startup | ss_cold_2v4 | settle_us | 22.9 | at most 40 |
| startup | ff_hot_2v4 | settle_us | 21.1 | at most 40 |
| startup | ss_lowrc_cold_3v6 | settle_us | 23.6 | at most 40 |
| startup | ff_highrc_hot_2v4 | settle_us | 22.7 | at most 40 |
| glitch | tt | vref_shift_mv | -3.89 | within 10 |
| glitch | slow_cold | vref_shift_mv | -4.22 | within 10 |
| loop | tt | phase margin (degrees) | 81.4 | at least 45 |
| loop | slow_cold | phase margin (degrees) | 78.9 | at least 45 |
| loop | fast_hot | phase margin (degrees) | 85.9 | at least 45 |
| powerup | slow_cold | release_us | 34.3 | at most 40 |

startup_cold_mismatch (30 samples) and the powerup bench at the crossings were not run on these cells.

## Open points

The start-up comparator stays live after the armed latch sets, so any undershoot below the release level still fires it. The overshoot to about 2 V after the first kick at this crossing is unchanged.
