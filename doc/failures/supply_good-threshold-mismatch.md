# supply_good: supply threshold above 2.4 V under mismatch

## Case

At slow_cold (ss, -40 C) the core range must release at a VDDIO of 2.4 V. A 30-sample mismatch run of trip_core at slow_cold (`signoff sim signoff/maktrip.toml trip_core --samples 30 --corner slow_cold`) left rst_n asserted for the whole run in samples 9 and 15, with rail_ok high. The same two samples fail on the cells before the shared detectors and the dip detector, so the fault is older than both. The review of the changed design found the same reset in tests/cases/review/core_steps_probe.sp with seed 6.

## Cause

supply_good reads its supply threshold from node2 less node1, the two branches of its Banba pair. Near the threshold at ss, -40 C, that difference moves by only about 0.06 mV for each millivolt of VDDIO, because the raised leg leaves saturation slowly. Every millivolt of offset in the comparator on node1 and node2 therefore moves the threshold by about 16 mV. The W 8 L 4 pair and its W 2 L 8 load gave about 3.5 mV of input offset sigma. Thirty copies of supply_good under mismatch at ss, -40 C, with a 1 uA mirror stand-in on pbias and VDDIO falling at 2 mV/us, gave a falling threshold of 2.240 V with a sigma of 57 mV. With 35 mV of hysteresis the rising threshold then reaches 2.44 V at three sigma.

## Fix

The pair is now W 16 L 8 and its load W 4 L 16, four times the area at the same current density. The same 30 copies give 2.242 V with a sigma of 29 mV, so the rising threshold stays below 2.37 V at three sigma. At ff, 125 C the same copies give 1.981 V with a sigma of 32 mV (2.003 V and 47 mV before, when 5 of 30 copies did not fire above 1.9 V).
