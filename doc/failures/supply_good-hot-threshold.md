# supply_good read good at 1.6 V when hot

## Case

The first cut of supply_good compared a tap of its replica leg's resistor string with the V_BE of a pnp. Run in benches/blocks/supply_good.sp at ff, 125 C, it turned good at a VDDIO of 1.44 V, read good through the 200 us holds at 1.6 V (rising and falling), and read good at 3.3 V with the bias current at half of nominal (schematic, run folder build/blocks/sg-old/ff).

## Cause

Both thresholds scaled with V_BE, which falls from 0.78 V at -40 C to 0.44 V at 125 C. The current threshold fell to about 40 % of nominal when hot. The supply threshold, 2.44 V_BE plus the leg's saturation voltage, fell to about 1.4 V.

## Fix

The current check is now a Banba pair fed by two replica legs. Its two branch voltages cross at a bandgap current, so with a bias current that follows 1/R, as the core's does, good falls at 69 to 72 % of nominal and rises at 73 to 76 % over the three corners. The second leg's drain is raised by 1.3 V of res_high_po, which puts the turn-on between 2.04 and 2.31 V.
