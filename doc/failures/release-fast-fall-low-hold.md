# Reset late or missed after a fast fall to 1.3 V when cold

## Case

At slow_cold, brownout_hold.sp with a fall from 3.3 V to 1.3 V in 10 ns (bottom 1.3 V, perv 5 ns): the VDDIO-range macro asserted rst_n only 32 us after the fall. supply_dips.sp at slow_cold with bottom 1.3 V: rst_n stayed released through dips of 1, 3 and 10 us.

## Cause

1.3 V lies above the collapse detector at this corner, so nothing on the release path was cleared, and every check that should read the rail as bad ran from a bias that had starved (see release-deep-brownout-hold.md).

## Attempts

1. The under-voltage detector with its sense node filtered through 2 MOhm into 1 pF. The filter emptied through 14 MOhm, so the 10 ns fall was asserted 21 us late and the dips were missed.
2. sense_slow fed from VDDIO instead of sense, so sense is unloaded. The 10 ns fall was asserted 3.2 us after the fall on the VDDIO range and 2.1 us on the core range, and the 3 us and 10 us dips assert rst_n and release 31 to 34 us after VDDIO is back, with VREF within 1 %. The 1 us dip still stayed released.
3. A quarter-size mirror of the sense PMOS and an inverter that also empty sense_slow while sense is low, so a dip above the collapse detector is followed by the same hold. It left the 1 us dip unchanged. A trial with 0.1 pF from sense to VDDIO brought sense down within 0.1 us, but under reached only 0.76 V in the 1 us at 1.3 V, and ready, which keeps its charge above VDDIO, kept the release stack on. The trial was not kept.

## Status

With the cells as committed (the 50 fF lift of release-runt-short-interruption.md included), the hold at 1.3 V after a 10 ns fall is asserted 4.1 us after the fall on the VDDIO range and 2.5 us on the core range, stays asserted, and is released 31.0 and 38.2 us after VDDIO is back with VREF within 1 %. It is part of the function profile (function.errors 0 at tt, slow_cold and fast_hot). The 3 us and 10 us dips to 1.3 V assert rst_n and release 31.3 to 34.3 us after VDDIO is back. The 1 us dip to 1.3 V at slow_cold stays open. rst_n is not asserted during the dip, is asserted by supply_good about 0.6 us after VDDIO returns, and is released with VREF more than 1 % off for 0.76 us (VDDIO range) and 0.01 us (core range) in between. It is kept as a case in supply_dips.sp and is not in the function profile.
