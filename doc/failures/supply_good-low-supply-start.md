# supply_good read good at 1.2 V after a power-up ramp

## Case

At tt, 27 C, VDDIO ramped from 0 to 1.2 V in 10 us and held there. With a bias stand-in that the amplifier can pull down to 0 V (0.5 uA or 1 uA sinks), good rose to VDDIO about 10 us into the hold and was still there 90 us later (benches/blocks/supply_good.sp, schematic).

## Cause

At 1.2 V the comparator input pair has no headroom and carries picoamperes. The drain junction of the W 8 L 4 input device, whose well sits on the tail at VDDIO, coupled the decide node up with the ramp, to between 0.8 and 1.2 V. The starved pair could not pull it back within the hold, so the gain stage read good and the output pull-up, still fed by the stand-in, raised good_raw.

## Fix

A 32 fF MIM capacitor from decide to vss swamps the junction, so decide starts low and stays low until the pair can work. The largest good in the 1.2 V and 1.6 V holds is now below 10 uV at the three corners. The capacitor adds comparator lag on a 5 mV/us ramp, which widens the apparent hysteresis from 35 mV to about 95 mV.
