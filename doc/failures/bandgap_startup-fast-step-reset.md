# Core-range reset on a fast VDDIO step when hot

## Case

Core range, vccd steady at 1.80 V, VDDIO stepping from 2.4 to 3.6 V in 10 ns after a normal release. benches/blocks/fast_steps.sp on the cells of main at tt, 125 C (schematic, run folder build/blocks/fast_steps-main-tt-125) gives a released rst_n that falls to -0.03 V of VDDIO after the step, and VREF rising 14.0 % above its settled 0.756 V. The same case was seen asserting rst_n for about 29 us, and for about 43 us with ff transistors and high resistors and capacitors at 125 C on steps of 10 to 120 ns. The watched rail never moved.

## Cause

The start-up comparator has no tail current before the mirror starts, so its output (want) was lifted by 32 fF straight from VDDIO to hold kick_n low at a cold start. That capacitor lifted want on every rising supply edge, also while the bandgap ran. kick_n then fell for about 0.8 us, the injector pushed o1 up, VREF overshot to about 1.2 V, the comparator saw VREF above the divider tap and the deglitched rail went bad, which emptied the release timer.

## Fix

The lift capacitor now returns to armed_n instead of VDDIO. A latch (armed) is set from a mirror copy once the start-up has let go, and armed_n then sits at vss, so a supply step moves neither want nor the injector. The latch is cleared, and the start-up re-armed, only when VDDIO collapses. The collapse detector keeps the last VDDIO on a 200 fF node (peak) through a long PMOS and is an inverter run from peak with VDDIO as its input. It fires below a VDDIO of 1.1 to 1.6 V (tt, ss and ff, -40 to 125 C, 2.4 to 3.6 V), so a step from 3.6 to 2.4 V never fires it, and it draws no current at rest.

With the fix, fast_steps.sp at tt, 125 C (build/blocks/fast_steps-final-tt-125) keeps rst_n at 93 % of VDDIO or more after the release, and VREF within +1.98 % and -2.15 % through steps in 10 ns and 100 ns. The function profile now contains the same steps at every corner (function.errors 0 at tt, slow_cold and fast_hot, `signoff sim`, schematic). With the cells of main the new profile also reads 0 at fast_hot (build/oldmain), so the hot, high-resistance crossing in doc/crossings.rst is the case that holds the fault.
