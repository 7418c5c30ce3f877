# Bandgap hangs in its dead zone after a fast start when cold

## Case

benches/blocks/bandgap_startup.sp at ss, -40 C, 2.4 V (schematic, run folder build/blocks/bandgap-startup-ss). On the 1 us VDDIO ramp the reference rises, overshoots and then settles at 0.163 V instead of 0.747 V, and stays there to the end of the 1.2 ms run. The 1 ms ramp and the 1 us dip to 0.5 V start correctly at the same corner, and all three cases start at tt, 27 C, 3.3 V.

## Cause

The start-up pulls pbias down until its replica current, read across 11 MOhm, passes the threshold of its sense NMOS. That threshold rises at ss and -40 C, and the narrow replica loses current there, so the start-up releases only at about twice the nominal mirror current. The sense node also lags the current by about 10 us because of the resistor's own capacitance. The loop then drives the current back down through nominal. Because the amplifier is biased from pbias, its tail current falls with the mirror current, and o1 slews through the Miller capacitor too slowly to stop the fall. Inside the dead zone the restoring input is 2 % of I R2, a few millivolts, which moves o1 by nanoamps. The start-up's own pull-up is a pbias replica as well, so it cannot re-engage once the current is small.

## Fix

Open. Two attempts were simulated and reverted:

- A 6 x 1.5/20 replica with 18 MOhm put the release at 57 % (tt, 27 C), 76 % (ss, -40 C) and 29 % (ff, 125 C) of nominal, but the slower sense node made the tt start a relaxation cycle, and code changes then dropped the cell into the dead zone.
- A second-stage NMOS with four times the load's W/L did not remove the hang, because the creep is slew-limited, and it added 0.6 mV of systematic offset.

The next cut needs a current threshold that does not depend on the NMOS threshold (the crossing Banba pair that supply_good uses is one candidate), a sense node fast enough to release before the overshoot, and a start-up pull-up that stays strong while the mirror current is small.
