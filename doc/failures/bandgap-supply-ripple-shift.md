# Bandgap: VREF drops under supply ripple

## Case

The glitch bench holds VDDIO at 3.3 V to 10 us and then adds 200 mV peak to peak of 20 MHz ripple with 1 ns edges around the same mean, from 10 ohm. With the first core and amplifier, VREF settled lower under the ripple. glitch.vref_shift_mv, the change in mean VREF referred to the VDDIO trip, was -18.5 mV at tt (signoff sim, schematic, build/sim/glitch-tt-base). benches/blocks/bandgap_ripple.sp gives -19.0 mV on the bandgap alone at tt, with 27 mV peak to peak on ea, 33 mV on eb and 39 mV on vrefraw.

## Cause

ea, eb and vrefraw are high-impedance nodes fed by the mirror drains, whose gate (pbias) and wells follow VDDIO. Each ripple edge pushes charge into them through the drain capacitance. The emitter of Q1 then swings by tens of millivolts at 20 MHz, and the exponential junction turns the swing into extra mean current. The loop answers by lowering the mirror current, so VREF falls. Q2 sits behind the PTAT string at eight times the transconductance and rectifies far less, so the two sides do not cancel.

## Attempts

All on the bandgap alone with the 5600 um2 amplifier pair then under trial (see bandgap-amplifier-large-pair.md), at tt unless noted, with benches/blocks/bandgap_ripple.sp for the shift (3.3 V mean) and benches/blocks/bandgap_loop.sp for the margin, schematic.

1. 1 pF on vrefraw only: -12.9 mV. vrefraw is not where the error is made.
2. 1 pF on ea, eb and vrefraw (and a doubled mirror): -5.8 mV, but the loop fell to 13 degrees of margin, because eb feeds the negative path through the tap and a slow eb lets the positive path through ea win.
3. 2 pF on eb with 4 pF on ea: the loop is unstable at ss, -40 C, 2.4 V.
4. 4 pF on ea, 0.25 pF on eb and 1 pF on vrefraw: -3.5 mV at tt, -1.7 mV at ss -40 C and -5.8 mV at ff 125 C, with about 90 degrees of margin.

## Fix

Attempt 4, with MiM capacitors of 45 by 45, 11 by 11 and 22 by 22 um placed in bandgap_amp, outside bandgap_core. ea is kept slower than eb, which keeps the loop's negative path the faster one. The own row ripple_shift holds glitch.vref_shift_mv within 10 mV at every corner. With the final amplifier the glitch bench gives -3.45 mV at tt, -3.63 mV at slow_cold and -2.82 mV at fast_hot (schematic, build/sim/glitch-*-3). The loop bench gives 82.2, 80.1 and 86.4 degrees at tt, slow_cold and fast_hot (build/sim/loop-*-3), and the least loop phase while the gain is above 1 is -165 degrees, against about -162 degrees before the change.
