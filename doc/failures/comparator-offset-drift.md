# Comparator: systematic offset moved over the corners

## Case

An intermediate version fed the summing node from a PMOS copy of pbias (0.5 uA) against an NMOS whose current density was matched to the first stage loads. At tt, 3.3 V, 27 C the systematic offset was below 0.1 mV, but across the corners it ran from -2.8 mV (ss, 125 C, 2.4 V) to +2.5 mV (ff, -40 C, 3.6 V) in benches/blocks/comparator_offset.sp. On the VDDIO range that is up to 9 mV of trip drift after the trim at 27 C.

## Cause

The balance of that stage compared two currents from different sources: a pbias copy and a density-matched NMOS whose current depends on the split between the mirror load and the gain-limit diode. Those ratios shift with process and temperature, and the first stage gain of about 12 refers each per cent of current error to about 0.2 mV at the input.

## Fix

The second stage became a self-referenced differential stage: two equal NMOS on d1 and o1 into a PMOS mirror. The balance is then set by d1 = o1 whatever the bias currents. The residual systematic offset, from channel-length modulation in the PMOS mirror, runs from -0.03 mV to +0.68 mV over the same corners (schematic).
