# supply_good current check spread under mismatch

## Case

With replica legs of W 0.8 L 10, an input pair of W 4 L 2 and a load mirror of W 1 L 4, the current at which supply_good fell ranged from 42 % to 79 % of nominal over six tt_mm seeds (benches/blocks/supply_good_current.sp, schematic, both stand-ins). A sample at 42 % would release reset with the bandgap stalled in its dead zone.

## Cause

The two branch voltages of the Banba pair part slowly around their crossing, so a few millivolts of comparator offset or a few per cent of leg mismatch move the threshold by several per cent of nominal.

## Fix

The legs are W 1.6 L 20, the input pair W 8 L 4 and the load mirror W 2 L 8. Over eight seeds the threshold now lies between 63 % and 76 % of nominal, and the pair resistors were rescaled to keep the nominal threshold near 70 %.
