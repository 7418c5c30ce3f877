# Bandgap: trim steps over 22 mV under mismatch

## Case

The own rows trim_step_mismatch and trim_span_mismatch run the codes bench over 30 samples at tt and 27 C. With the rebuilt PTAT string (5.73 um tap segments) and the first amplifier, codes.step_max_mv ran from 21.002 to 22.347 mV with 7 samples over 22 mV, and codes.span_mv from 314.18 to 333.98 mV with 6 samples under 320 mV (signoff sim, schematic, build/sim/codes-tt-1).

## Cause

The steps of one sample are nearly equal. The largest step lies only 0.03 to 0.12 mV above the sample's mean step, so the tap segments are no longer the problem. What moves is the scale of all steps together: each step is a fixed share of the PTAT term, and anything that scales the PTAT term scales the steps. In 30 samples of benches/blocks/bandgap_scale.sp the mean step follows the amplifier offset in the loop with a slope of 0.38 mV per mV and a correlation of 0.98. The rest, 0.06 mV sigma, comes mostly from the M3/M1 mirror ratio. A mean step between 21.33 mV (the span limit) and 21.9 mV (the step limit less the spread within a sample) allows about 1.3 % either way, which needs an offset near 0.25 mV sigma.

## Attempts

1. Rebuilt string with the first amplifier (700 um2 a side): 7 samples over 22 mV and 6 under 320 mV, as above.
2. Amplifier pair of 5600 um2 a side with a 480 um2 load: 0.30 mV offset sigma in the loop, step_max 21.547 to 21.948 mV and span 321.71 to 327.69 mV over 30 samples, both rows met (build/sim/codes-tt-2). The loop then cycled on a fast supply ramp (bandgap-amplifier-large-pair.md), so this is not in the cell.
3. One W 70 L 20 device a side (1400 um2), which starts at every corner: step_max 21.214 to 22.227 mV with 3 samples over, and span 316.73 to 332.20 mV with 3 samples under (build/sim/codes-tt-3).

## Status

Both rows are still missed with attempt 3 in the cell. The best figure that keeps every other row is 22.227 mV and 316.73 mV. Closing them needs an offset near 0.25 mV sigma in an amplifier that still starts, or a trim whose step does not scale with the PTAT term.
