# supply_good output buffer drew a crowbar current

## Case

At ff, 125 C and 3.3 V, with the bias stand-in at 0.91 uA, supply_good drew 3.0 uA instead of 1.65 uA (schematic, operating point of the cell with an ideal bias sink).

## Cause

good_raw is pulled up by a 0.18 uA copy of the bias current into a 12 Mohm pull-down, so it settles near I R, 0.6 to 0.8 V below VDDIO. The first inverter had a W 1 L 0.5 pull-up, which conducts at that gate level, most of all when hot.

## Fix

Both devices of the first inverter are W 0.5 L 10. The crowbar current is gone (1.16 uA at ff, 125 C with the 0.91 uA stand-in, in benches/blocks/supply_good.sp), and the long pull-down also keeps the inverter from reading the 0.3 to 0.5 V that good_raw can reach at a 1.2 V supply as high.
