# Bandgap: VREF follows a supply step and a slow supply ramp

## Case

At the top level, core range, vccd at 1.80 V, VDDIO stepping 3.3 to 2.4 to 3.6 to 3.3 V at 1 V/us (benches/function.sp, tt), the core-range macro reset on every step: function.errors was 1460 at tt. In benches/blocks/bandgap_supply.sp (tt, 27 C) VREF fell to 0.077 V on the step down and rose to 1.74 V on the step up. The same cell moved VREF by 7.4 mV between a falling and a rising 1 mV/us VDDIO ramp, which read as 69 mV of hysteresis at trip_io (tt) against 39 mV from the divider.

## Cause

The amplifier's compensation was a Miller capacitor of 2.6 pF from o1 to aout. aout is pbias, which must move with VDDIO, while o1 drives an NMOS whose source is vss. Every supply slope therefore pushed C dV/dt into o1: 2.6 nA at 1 mV/us, an input-referred shift near 0.5 mV each way, and 2.6 uA at 1 V/us, more than the 0.8 uA tail, which slewed the loop off its operating point.

## Attempts

1. Miller capacitor from o1 to pbias with a nulling resistor (the first cut): step deviation 991 mV, slope shift 7.4 mV (schematic, tt, bandgap_supply.sp).
2. The same 2.6 pF from o1 to vss, second stage unchanged at 0.8 uA: slope shift 0.07 mV, but 29 degrees of loop margin (benches/blocks/bandgap_loop.sp, tt) and, in the transient, a relaxation cycle through the start-up every 15 us, because each overshoot carried the core into its dead zone.
3. 5 pF from o1 to vss and the second stage at 2.3 uA through a wider diode-connected xp2, which moves the pbias pole out: loop margin 82.6, 79.5 and 86.6 degrees at tt, ss -40 C 2.4 V and ff 125 C 3.6 V; step deviation 9.8, 12.2 and 7.0 mV; slope shift 0.05 mV (schematic, block benches).

## Fix

Attempt 3. The capacitor on o1 now returns to the rail that o1's transistor is referenced to, and the mirror master is a diode from VDDIO, so pbias follows VDDIO at once. At the top level at tt (signoff sim, schematic): function.errors 0, trip_io.hysteresis_mv 42.9, loop.phase_margin_deg 81.3. The bandgap draws 6.4 uA instead of 4.9 uA, and start-up to 1 % takes 21.7 us at tt instead of 11.6 us.

## Consequence: slower start-up

With 5 pF on o1 instead of 2.6 pF, the start-up's push of 0.3 to 1.6 uA lifted o1 more slowly, and VREF settled in 29.0 us at ss, -40 C, 2.4 V (benches/blocks/bandgap_startup.sp), so at slow_cold the function bench saw the release more than 50 us after the end of the power-up ramp (54 error samples). Doubling the push devices to W 1 gives 15.4, 19.7, 17.0 and 14.4 us at tt 27 C, ss -40 C, ff 125 C and tt_mm -40 C (schematic, block bench). W 2 was faster at ss (15.2 us) but slower at tt (16.4 us) and on the dip.
