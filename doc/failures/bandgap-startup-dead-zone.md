# Bandgap hangs in its dead zone after a fast start when cold

## Case

benches/blocks/bandgap_startup.sp at ss, -40 C, 2.4 V (schematic, run folder build/blocks/bandgap-startup-ss). On the 1 us VDDIO ramp the reference rises, overshoots and then settles at 0.163 V instead of 0.747 V, and stays there to the end of the 1.2 ms run. The 1 ms ramp and the 1 us dip to 0.5 V start correctly at the same corner, and all three cases start at tt, 27 C, 3.3 V.

A probe of the same ramp on the first cut as it stood before the fix (schematic, build/blocks/start-dbg/ss) shows a relaxation instead of a steady hang. VREF swings between 0.02 V and 0.56 V several times during the 200 us run.

## Cause

The hang is dynamic. With the loop opened and pbias swept at ss, -40 C (schematic, build/blocks/start-dbg/dcss), the amplifier sinks current from pbias at every level between about 1 % and 85 % of nominal, from 20 nA at the low end to 10 uA at the high end, so a slow cell would always start. Three effects stop it on a fast ramp.

- The start-up pulled pbias down directly. aout is pbias, and the Miller capacitor couples aout to o1, so every pull on pbias drags o1 down with it. When the start-up lets go, o1 sits between 0.5 and 0.88 V, below the 1.19 V that the second stage needs at ss, -40 C, and nothing holds pbias down. The amplifier tail is a pbias copy, so inside the dead zone it carries a few nanoamps and moves o1 by millivolts per microsecond.
- While the current falls, the core branches do not track. eb and tsel carry the eight Q2 junctions and fall more slowly than ea. During the falls in the probe tsel stands up to 10 % above ea, so the amplifier pushes the current further down, against the 2 % start direction that holds at DC.
- The start-up sensed its replica current with an NMOS threshold, which lies near 0.9 V at ss, -40 C and far lower at ff, 125 C, and its 11 MOhm sense node lags the current by several microseconds.

## Attempts

Each attempt below was simulated on the schematic and reverted unless it is part of the fix.

1. A 6 x 1.5/20 replica with 18 MOhm put the release at 57 % (tt, 27 C), 76 % (ss, -40 C) and 29 % (ff, 125 C) of nominal, but the slower sense node made the tt start a relaxation cycle, and code changes then dropped the cell into the dead zone.
2. A second-stage NMOS with four times the load's W/L did not remove the hang, because the creep is slew-limited, and it added 0.6 mV of systematic offset.
3. A 10 MOhm tail floor from VDDIO to cs, about 0.1 to 0.25 uA, left the cycle in place (build/blocks/start-dbg/ss1). VREF still swung between 0.02 and 0.59 V with o1 held between 0.50 and 0.87 V.
4. The start-up drove o1 instead of pbias, through an NMOS follower from VDDIO with its gate on kick. The cell started at ss, -40 C but took about 60 us (build/blocks/start-dbg/ss2), because the follower stops near 1.0 V on o1.
5. A PMOS injector into o1 behind an inverter, with the old replica and 11 MOhm sense, started ss, -40 C in about 10 us (build/blocks/start-dbg/ss3). The tt ramp took 44 us (build/blocks/start-su-tt). A probe of that ramp (build/blocks/start-dbg/tt3) shows VREF overshooting to 1.78 V and falling back to 0.06 V, and the slow sense node re-engaging only about 30 us later.
6. The NMOS sense was moved onto vrefraw, which is fast and costs no current. At ss, -40 C vrefraw never passes the NMOS threshold, so the start-up stayed on and VREF settled at 0.85 V (build/blocks/start-v1-ss-40). The sense works in subthreshold there, so resizing moves the cold and hot releases apart instead of together.
7. A PMOS comparator of ea against vrefraw, with a resistor on the vrefraw side so that the threshold scales with the current, released alike over process and started tt, ss and ff. At tt, -40 C the overshoot of the 1 us ramp left the cell at 0.013 V (build/blocks/start-v3-tt-40). During the fall ea dropped well below 1.3 times vrefraw, which the VREF filter holds up, so the comparator never asked for a restart.

## Fix

The start-up now acts on the amplifier's integrating node and releases on a comparison that contains no MOS threshold.

- A PMOS injector (two W 0.5 L 20 in series, 0.3 to 1.6 uA) pushes current into o1 while kick_n is low. The second stage then pulls pbias down, so o1 is already on the right side when the start-up lets go, and nothing drags it through the Miller capacitor.
- A PMOS pair compares vrefraw with the V_BE of one pnp unit that a mirror copy biases at about 35 nA. A 7 MOhm resistor in the vrefraw side drops half of the 35 nA tail, which adds 0.12 V times the current share to vrefraw. The start-up therefore lets go once the share p meets p (0.75 V + 0.12 V) > V_BE. Both terms come from pnp and resistor ratios, so the release is alike at tt, ss and ff and follows the dead zone edge over temperature.
- The comparator output (want) is lifted by 32 fF to VDDIO on every supply rise, because the comparator has no tail current before the mirror starts. A W 10 L 1 NMOS on want pulls kick_n low, and a mirror copy pulls kick_n back to VDDIO on release, where it draws no current.
- The amplifier is unchanged apart from the new o1 port. The new block bench benches/blocks/bandgap_release.sp sweeps pbias with the loop open and prints the release share and the idle current.

The port lists are now as follows.

| Cell | Ports |
|---|---|
| bandgap_startup | vddio vss pbias vrefraw o1 |
| bandgap_amp | vddio vss ea tsel aout pbias eb vrefraw vref o1 |
| bandgap | vddio vss trim0 trim1 trim2 trim3 vref pbias (unchanged) |

Release share and start-up current at nominal, from benches/blocks/bandgap_release.sp (schematic, run folders build/blocks/start-release-*):

| Corner | Release (% of nominal) | Start-up current (nA) |
|---|---|---|
| tt, 27 C, 3.3 V | 65.7 | 71.7 |
| ss, 27 C, 2.4 V | 66.3 | 69.9 |
| tt, -40 C, 3.3 V | 83.7 | 79.5 |
| ss, -40 C, 2.4 V | 84.5 | 77.5 |
| tt, 125 C, 3.3 V | 37.3 | 63.2 |
| ff, 125 C, 3.6 V | 37.3 | 64.4 |

Settling of VREF to within 1 % after the end of each event, from benches/blocks/bandgap_startup.sp (schematic, run folders build/blocks/start-fin-*). The bench now takes the last exit from the 1 % band, because the old measure missed overshoots from above. The 1 ms ramp is counted from the end of the ramp.

| Corner | 1 us ramp (us) | 1 ms ramp (us) | Dip to 0.5 V (us) |
|---|---|---|---|
| tt, 27 C, 3.3 V | 12.1 | 2.7 | 8.5 |
| ss, -40 C, 2.4 V | 15.0 | 0.4 | 11.1 |
| ff, 125 C, 3.6 V | 16.8 | 4.5 | 15.4 |
| ss, 27 C, 2.4 V | 21.4 | 1.6 | 10.7 |
| tt, -40 C, 3.3 V | 12.6 | 1.8 | 9.3 |
| tt_mm, -40 C, 3.3 V, seeds 1 to 5 | 12.2 to 12.7 | 1.8 to 1.9 | 8.6 to 9.5 |
| ff, -40 C, 3.6 V | 11.7 | 2.1 | 11.4 |
| ss, 125 C, 2.4 V | 19.9 | 3.1 | 11.8 |
| tt_mm, -40 C, 2.4 V, seeds 1 and 2 (start-fin24-*) | 19.8 to 20.0 | settled before the end | 10.8 to 10.9 |

After the change, benches/blocks/bandgap_codes.sp at tt (schematic, build/blocks/start-fin-codes-tt) gives 0.750003 V at code 7.5 and a mean step of 6.014 mV, and the bandgap draws 4.863 uA against 4.902 uA for the first cut (build/blocks/bandgap-codes). It also now runs through all codes at ss, -40 C, 2.4 V (build/blocks/start-codes-ss). benches/blocks/bandgap_loop.sp (schematic, build/blocks/start-fin-loop-*) gives the following loop figures.

| Corner | DC gain (dB) | Phase margin (degrees) |
|---|---|---|
| tt, 27 C, 3.3 V | 94.2 | 83.2 |
| ss, -40 C, 2.4 V | 93.9 | 83.0 |
| ff, 125 C, 3.6 V | 89.8 | 86.3 |

## Open points

The release sweep was not run under mismatch, because the open-loop DC sweep converges very slowly at tt_mm. The mismatch cases above come from the transient bench.

At 125 C the release (37 %) lies only a few points above the dead zone edge, which the open-loop sweep puts near 32 % at ss, 125 C (build/blocks/start-dbg/dc-ss125). The amplifier's start direction carries the cell from there.

A 1 V/us VDDIO step from 3.3 V to 2.4 V still drops VREF to about 0.08 V at tt, 27 C (schematic, build/blocks/start-dbg/step3-tt), because pbias follows only about half of the step. The start-up now restores VREF within about 20 us, while a scratch copy of the first cut in the same deck stayed below 0.3 V until the next step 50 us later. The following step up to 3.6 V overshoots to 1.74 V for a few microseconds. Both belong to the supply-step behaviour of the amplifier and are not changed here.
