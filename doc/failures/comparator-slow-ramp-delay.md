# Comparator: slow response to a 1 mV/us ramp

## Case

The first cut of the comparator (PMOS pair with a mirror load, an NMOS common-source second stage and an output inverter) was simulated at tt, 3.3 V, 27 C with the tap ramped at 1 mV/us through VREF (deck benches/blocks/comparator.sp). The output switched 1.9 us after the input crossed, against a block budget of 0.5 us.

## Cause

Both gain nodes were high-impedance nodes with a gain of several hundred. Away from the trip they sat near a rail, and near the trip they had to slew back with a differential current of only a few nA. On a slow ramp the delay is set by that slew, so it grows as the ramp slows.

## Fix

The comparator was rebuilt in three steps.

1. A diode-connected NMOS on each side of the first stage limits its gain to about 12, so o1 follows the ramp.
2. The second stage is a differential pair of NMOS on d1 and o1 with a PMOS mirror, so its balance does not depend on bias current ratios.
3. Its output (sum) is held by an NMOS and a PMOS follower driven from the third stage output, so sum never moves more than tens of mV from its switching level.

The schematic delay at the pins is now 0.51 us at tt, 3.3 V, 27 C (benches/blocks/comparator.sp, average of the rising and falling crossing). It remains just over the 0.5 us budget. At the rail, with 1 mV/us on VDDIO through the divider, the trip lag at rail_ok is 0.6 mV (benches/blocks/deglitch_trip.sp, tt).
