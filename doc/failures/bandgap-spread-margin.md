# Bandgap: thin margin on the untrimmed spread

## Case

The untrimmed falling trip under mismatch (trip_io and trip_core, 30 samples) met the specification's spread limits with only 1 to 13 mV to spare at slow_cold and fast_hot on the first cells. The trip sigma was 1.24 % of the trip, mostly from the bandgap.

## Cause

Three sources set the spread, measured one at a time in their own block benches (doc/sigma.rst): the amplifier offset, which reaches the trip with a gain of 27.3 mV per mV, the M3/M1 mirror ratio, which scales VREF directly, and the comparator offset. The PTAT tap segments of 0.35 um poly, some shorter than a micrometre, added their own error before the string was rebuilt.

## Fix

The PTAT string is now made of 5.73 um poly segments and equal 1.41 um units for R2a, R2b, R3 and the string bottom, and the amplifier pair has twice its first area (one W 70 L 20 device a side). The 30-sample runs give a trip sigma of 25.2, 27.0 and 23.9 mV on the VDDIO range and 14.9, 15.9 and 14.1 mV on the core range at tt, slow_cold and fast_hot. The smallest margin to a limit is 27.3 mV on the VDDIO range and 15.9 mV on the core range, both at slow_cold (schematic, build/sim/trip_*-*-3). The amplifier offset and the M3/M1 ratio still make up 94 % of the variance.
