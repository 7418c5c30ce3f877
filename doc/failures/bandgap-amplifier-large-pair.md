# Bandgap: a large amplifier pair cycles on a fast supply ramp

## Case

To shrink the amplifier offset, each input of bandgap_amp was built from two parallel stacks of two W 70 L 20 devices (5600 um2 a side, eight times the first cut), with a four-device load of W 6 L 20 a side. In the loop this gave 0.30 mV offset sigma (benches/blocks/bandgap_scale.sp, tt_mm, seeds 1 to 45) and met both trim rows over 30 samples: codes.step_max_mv 21.547 to 21.948 mV and codes.span_mv 321.7 to 327.7 mV (signoff sim, schematic, build/sim/codes-tt-2). The startup bench then failed at every corner: at tt the dip macro stayed at 0.164 V, at slow_cold settle_us was 1198 us and at fast_hot 73 us (build/sim/startup-*-2). benches/blocks/bandgap_startup.sp at tt shows VREF in a relaxation cycle between 0.10 and 2.2 V with a period near 400 us. The loop bench still gave 92 to 93 degrees of margin, but its phase fell to -179.5 degrees at 50 kHz with 22 dB of gain at slow_cold.

## Cause

The pair's gate and well capacitance grows with its area, while the 0.8 uA tail and the 5 pF on o1 stay. On a fast ramp the loop overshoots far past its operating point and recovers through the start-up, which then kicks again. The ripple capacitors were not the cause: the same pair without them cycles too, and the first-cut pair with them starts in 19.7 us.

## Attempts

Start-up on benches/blocks/bandgap_startup.sp at tt, schematic, with no ripple capacitors unless noted.

1. 5600 um2 a side, load 480 um2 a side, with or without the ripple capacitors: VREF cycles.
2. 2800 um2 a side (one stack of two W 70 L 20, or two parallel W 70 L 20), load as the first cut or 480 um2: VREF cycles.
3. 5600 um2 a side with the tail doubled or quadrupled (W 6.4 and 12.8): VREF cycles or hangs at 0.59 V.
4. One W 70 L 20 device a side (1400 um2): starts in 17.7 us at tt, and with the ripple capacitors in 15.7, 21.1 and 17.6 us at tt, ss -40 C 2.4 V and ff 125 C 3.6 V.

## Fix

Attempt 4 is in the cell. Its offset in the loop is 0.63 mV sigma (benches/blocks/bandgap_scale.sp, tt_mm, seeds 1 to 15), so the trim step rows under mismatch remain open (bandgap-trim-step-mismatch.md). A pair that is both large and fast needs more tail current and a faster second stage, or a trim step that does not scale with the offset.
