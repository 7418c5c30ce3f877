# Comparator: random offset at the limit

## Case

With four 10 um by 5 um PMOS a side (200 um2), a 20-sample mismatch run at tt_mm, 27 C, 3.3 V (benches/blocks/comparator_offset.sp, seeds 1 to 20) gave an offset sigma of 1.44 mV against the 1.5 mV limit.

## Cause

The kit gives the 5 V PMOS a threshold mismatch of 12 mV um, so the pair alone contributes about 1.2 mV. The mirror load, the gain-limit diodes, the second stage and its PMOS mirror add about 0.8 mV in quadrature, because the first stage gain is only about 12.

## Fix

The pair was widened to six devices a side (300 um2). The same 20 seeds give 1.13 mV (schematic). This costs about 15 ns of delay through the larger o1 capacitance.
