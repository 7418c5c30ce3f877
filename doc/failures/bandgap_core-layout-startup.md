# Bandgap core layout: long emitter wires slow the start-up at -40 C

## Case

The first floorplan of the drawn core placed the pnp array at the left end, then the interleaved R2a and R2b row, R3, and the PTAT string at the right end, in netlist order from eb to the string bottom. It passed DRC and LVS, and trip_io at tt moved by 0.2 mV against the schematic. In the whole sign-off of signoff/maktrip.toml with the extracted core, startup_cold_mismatch failed: 85.98 us against 40 us in sample 19, with 30 samples from 16.8 to 86.0 us, while the schematic gave 14.2 to 14.9 us. Without mismatch, startup at tt and -40 C read a settle_dip_us of 31.5 us extracted against 10.0 us on the schematic (`signoff sim signoff/maktrip.toml startup --corner tt --at temp=-40 --samples 0`, with and without `--schematic`).

## Cause

e2 ran about 400 um in the bottom metal3 channel from the pnp array to the string bottom, and eb about 270 um from R2b to the string top, which gave 71 fF and 39 fF. Each even tap was taken down to a link under the 103 um string-bottom units, about 15 fF each. Near the dead zone the branch currents are a few nA, so these nodes charge slowly after the 1 us dip. With every wiring capacitor of the core removed from the same extracted netlist, settle_dip_us was 10.3 us. With only those on e2 and eb removed, it was 20.0 us.

## Fix

The string row now lies beside the pnp array and runs backwards, from e2 next to the array to eb next to R2b, and the R2 row starts with R2b. A link at the bottom of a row now runs just under its own devices. The wiring fell from 510 fF to 345 fF (e2 19.8 fF, eb 6.4 fF, each tap about 4 fF, while ea rose from 4.9 fF to 17.8 fF, because it now crosses the string row). On the cells of commit be123fc, settle_dip_us at tt and -40 C without mismatch is 11.2 us against 10.0 us on the schematic, and startup_cold_mismatch gives 14.4 to 16.7 us over its 30 samples. doc/layout.rst has the figures with the current amplifier.
