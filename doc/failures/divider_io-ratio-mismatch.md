# divider_io: ratio mismatch at the budget

## Case

The first cut of divider_io used 0.35 um wide res_high_po units of 32.5 um. A 12-sample mismatch run at tt_mm, 27 C (benches/blocks/divider_io.sp, seeds 1 to 12) gave a tap ratio sigma of 0.13 % against the 0.10 % budget. The estimate from the kit's mismatch coefficients is 0.097 %.

## Cause

Body mismatch of the 0.35 um resistor is 2.06 % um divided by the square root of the area, about 0.6 % per unit. The lower leg of 25 units sets most of the ratio error, (1 - k) times 0.6 % over the square root of 25, so the design sat on the budget with no room for the scatter of a short run.

## Fix

Every unit is now a 0.69 um wide resistor of 69.7 um, which keeps the 33.3 kOhm unit and the 3.0 MOhm string while quadrupling the area. The same 12 seeds give 0.06 % (schematic). The larger parasitic capacitance raises the tap time constant with the comparator load from 0.20 us to 0.33 us.
