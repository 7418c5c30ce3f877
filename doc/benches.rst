Benches
=======

Every bench simulates the whole macro at transistor level, with the kit's devices and junction areas, the bandgap core extracted from its layout, and an estimated wire load on tsel. Each macro drives 1 pF on rst_n. VDDIO and vccd are fed through 10 ohm, and the straps through 1 kohm from VDDIO or ground. Unless a bench says otherwise it selects the VDDIO range and the default code 1000. The sign-off configuration signoff/maktrip.toml runs each bench at the corners of the locked limits and prints its figures as ``name = number``. The measurement code is in benches/*.py and is tested by tests/test_measure.py.

Levels
------

rst_n is asserted when it is below 20 % of VDDIO and released when it is above 80 %. An edge of rst_n or of an inner logic node (rail_ok, the deglitched comparator output) is taken where it crosses half of VDDIO.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - function.errors
     - Two macros, one a range, follow a VDDIO profile from 0 V through 1 V/us steps between 3.3, 2.4 and 3.6 V, fast steps from 2.4 to 3.6 V and back in 10 ns and then in 100 ns (each level held 30 us), a dip to 1.9 V, down to 0 V and then through holds of 200 us at 1.2, 1.6, 2.0 and 2.3 V, rising and falling, while vccd steps between 1.80 and 1.40 V and sits at 1.50 V during the holds. VDDIO then rises to 3.3 V again with vccd back at 1.80 V, falls at 1 V/us into deep brown-out holds of 100 us at 1.4, 1.5 and 1.6 V, each followed by about 100 us at 3.3 V, falls in 10 ns to 1.3 V for 100 us, and returns to 0 V. vccd stays at 1.80 V through every step of VDDIO between 2.4 and 3.6 V. The record is sampled every 0.1 us. A sample is an error where rst_n must be asserted and is not, or must be released and is not. rst_n must be asserted once the watched rail has been below the lowest falling trip (2.58 V, 1.529 V) for 5 us, with VDDIO at 1.2 V or more. On the core range it must also be asserted once VDDIO has been below 2.0 V for 5 us. rst_n must be released once VDDIO has been at 2.39 V or more, and the watched rail above the highest rising trip (2.88 V, 1.731 V), for 50 us. Elsewhere either level is accepted. So the core-range macro must not reset while VDDIO steps between 2.4 and 3.6 V, fast or slow, with vccd at 1.80 V, and the VDDIO-range macro must assert rst_n within 5 us of each step down to 2.4 V.
   * - trip_io.falling_v, trip_core.falling_v
     - The watched rail where rst_n falls, on a 1 mV/us ramp down through the trip after a release. Printed once a run.
   * - trip_io.rising_v, trip_core.rising_v
     - The watched rail where the deglitched comparator output (rail_ok) rises, on the 1 mV/us ramp back up.
   * - trip_io.hysteresis_mv, trip_core.hysteresis_mv
     - rising_v less the watched rail where rail_ok fell on the way down. Both edges are read at rail_ok, because the release delay would add to a rising trip read at rst_n.
   * - trim.code
     - The code whose DC trip at 27 C, at the run's process, lies nearest 2.70 V (a tie goes to the lower code). The DC trip of a code is the VDDIO at which the comparator output falls on a falling DC sweep of the macro's bandgap, divider_io and comparator cells, with rail_low held at vss as in the released state (the whole macro has two DC solutions across its hysteresis band). Codes 0000 and 1111 are swept in 10 mV steps within 250 mV of their design trips. Every other code is swept in 1 mV steps within 8 mV of the line through those two, and again within 60 mV if it does not trip there. At temperatures other than 27 C, and in glitch, only the codes predicted within 1.5 steps of 2.70 V are swept finely. A sweep on which VREF leaves 0.6 to 0.9 V fails the run.
   * - trim.span_mv
     - The falling trip of code 1111 less that of code 0000, each from a 1 mV/us ramp at 27 C that starts 30 mV above the code's DC trip and ends 30 mV below it. A ramp trip more than 30 mV from its DC trip fails the run.
   * - trim.step_max_mv
     - The largest difference between the ramp trips of neighbouring codes.
   * - trim.falling_io_v, trim.falling_core_v
     - The falling trip at rst_n with the chosen code at the run's temperature: VDDIO ramped at 1 mV/us within 80 mV of the code's DC trip, and vccd ramped at 1 mV/us from 1.70 to 1.50 V with VDDIO at the corner's supply.
   * - glitch.low_ns
     - The core range with the chosen code, vccd at 1.70 V, and VDDIO a 200 mV peak-to-peak, 20 MHz square wave with 1 ns edges between 3.2 and 3.4 V from 10 ohm, starting from the released state. The time rst_n spends below half of VDDIO during 10 us of ripple. A macro that never released counts the whole window.
   * - glitch.vref_shift_mv
     - In the same run, VDDIO is held at a steady 3.3 V for the first 10 us. The mean VREF from 25 to 30 us less the mean VREF from 5 to 10 us, divided by the divider_io ratio read in the steady window, so that it reads as a shift of the VDDIO trip.
   * - brownout.assert_us
     - After a power-up and release, VDDIO falls from 3.3 to 2.4 V at 1 V/us and holds. The time from VDDIO falling through 2.70 V to rst_n below 20 % of VDDIO.
   * - brownout.hold_max_v
     - The highest rst_n from 0.5 us after the assertion to the end of at least 50 us at 2.4 V.
   * - powerup.early_max_v
     - VDDIO rises from 0 to 3.3 V in 10 us. The highest rst_n from VDDIO reaching 1.2 V to 1 us before the release.
   * - powerup.release_margin_us
     - The release time less the later of VDDIO crossing 2.70 V and VREF last leaving 1 % of its final value (its value at 100 us).
   * - powerup.release_us
     - The release time less 10 us, the end of the ramp.
   * - supply.idd_ua
     - One macro a range, each on its own VDDIO source at the corner's supply, powered up in 10 us. The larger of the two mean VDDIO currents from 70 to 100 us, after release. divider_core's current comes from vccd and is not counted.
   * - loop.phase_margin_deg
     - The bandgap loop broken in the bench between the amplifier output and the mirror gates, with the real loads on both sides. The phase margin of the loop gain at its unity-gain frequency. This break also opens the diode connection of xp2, so the figure overstates the phase margin of the closed bandgap loop.
   * - startup.settle_us
     - Three macros: VDDIO ramps from 0 to the corner's supply in 1 us, in 1 ms, and dips to 0.5 V for 1 us. For each, the time from the end of the supply event to VREF's last exit from 1 % of its final value (at 1.2 ms), and the worst of the three.
   * - interrupt.runt_ns
     - Two macros, one a range and each on its own VDDIO source from 10 ohm, power up in 10 us and are released. VDDIO then falls in 10 ns, stays for 0.1, 0.3 and 1 us at 0 V, then at 0.5 V, then for 10, 20 and 50 ns at 0 V, and returns in 10 ns, one interruption every 100 us from 80 us. VDDIO is the corner's supply, or 3.3 V for the VDDIO-range macro where the corner's supply lies below its trip. For each interruption the window runs from VDDIO rising back through 1.2 V to the later of VREF's last exit from 1 % of its value at the end of the event (its mean over the last 5 us before the next one) and VDDIO rising through 2.70 V (VDDIO range) or 2.39 V (core range). The figure is the longest single time in any window that rst_n spends above 20 % of VDDIO, over all interruptions of both macros. A macro that is not released when an interruption starts, or not released again before the next one, fails the run. The bench also prints the highest rst_n in the windows as a share of VDDIO (highest_io_pct, highest_core_pct) and the least time from the end of a window to the release (margin_io_us, margin_core_us).
   * - core.port_shift_mv
     - Bench of signoff/bandgap_core.toml, on the bandgap core alone. 1.08 uA flows into each of ea, eb and vrefraw. The operating point is taken twice, from the extracted core and from cells/bandgap_core.spice, and the figure is the largest change of a port voltage (ea, eb, vrefraw, t0 to t15), drawn less schematic, with its sign.

Model
-----

The model bench (benches/model_bench.py, a command bench) runs the blocks of the error model at the corner, builds the model from them (doc/model.rst), runs the trim on the transistors at 27 C, and prints the figures below, with the noise figures of the next section. Every figure except the two transistor trips comes from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - model.error_mv
     - The magnitude of the model's trimmed VDDIO trip less the transistors', at 27 C and the run's process. The trim is run on the transistors exactly as trim.code defines it, and its code is ramped at 1 mV/us as trim.falling_io_v is. The model's trip is its ramp trip at that same code, so that both describe the same trimmed part. The magnitude is printed because the agreement holds either way.
   * - model.signed_error_mv, model.dc_error_mv
     - The same difference with its sign, and the difference of the DC trips at that code (model less transistors).
   * - model.code, model.model_code
     - The code that the trim chose on the transistors, and the code that the model picks by the same rule from its own DC trips.
   * - model.trimmed_io_v, model.transistor_io_v
     - The two trimmed trips that model.error_mv compares.
   * - model.untrimmed_io_v, model.untrimmed_sigma_mv
     - The model's ramp trip at code 1000 and 27 C without mismatch, and the sigma of that trip over the 10,000 draws of the drift figure.
   * - model.drift_mv
     - 10,000 parts are drawn (seed 1) from the mismatch sigmas of the block copies. Each part is trimmed at 27 C by the rule of trim.code, and its ramp trip at that code is taken from -40 to 125 C in 1 C steps. The largest excursion of each part's trip from its 27 C value is kept with its sign, and the figure is the 99.73 % point of its magnitude over the parts, which is three sigma for a normal spread of either sign.

Trip noise
----------

benches/model_noise.py estimates the noise of the trip for the error model, which calls its trip_noise(folder). The estimate comes from small-signal .noise runs of the blocks, because ngspice has no periodic noise analysis and its devices make no noise in a transient run. Each block is simulated alone at the run's corner. The bandgap runs at the default code 1000 with its straps driven as in the trim search, divider_io at 2.70 V and divider_core at 1.60 V in the released state (rail_low at vss), and the comparator on each range with pbias from a mirror stand-in and a DC servo that holds its output near half of VDDIO. The servo and the source resistances of the comparator bench are noiseless, so the divider and the bandgap are not counted twice. The VDDIO range runs the bandgap and the comparator at a VDDIO of 2.70 V, and the core range at the corner's supply.

The densities of VREF, of the watched tap and of the comparator's input-referred noise are added as powers at the comparator input. The sum is integrated from 1 Hz to the comparator's bandwidth, which is the -3 dB frequency of its small-signal gain from the tap source to its output (above) in an ac run of the same bench. The rms is divided by the divider ratio of the same divider run to refer it to the rail. Noise below 1 Hz is left to the offset and drift figures, and noise above the bandwidth is not counted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - noise_io_mv, noise_core_mv
     - The rms trip noise referred to VDDIO and to vccd.
   * - input_io_uv, input_core_uv
     - The same rms at the comparator input.
   * - bandwidth_io_hz, bandwidth_core_hz
     - The comparator's bandwidth on each range, the upper end of the band.
   * - ratio_io, ratio_core
     - The divider ratio read from the divider run.
   * - vref_io_nv, tap_io_nv, comparator_io_nv (and _core)
     - Each part's density at 1 kHz in nV/√Hz.
   * - vref_switch_io_pct, vref_switch_core_pct
     - The share of the VREF density at 1 kHz that comes from the corrected switches (see below).
   * - resistor_ratio
     - The density of one res_high_po_1p41 unit at 1 kHz over 4kTR at the run's temperature. The run fails if it is more than 20 % away from 1.

The kit's nfet_g5v0d10v5 reports a channel thermal noise that is too low, or negative, when it sits fully on with no drain current. This hits the bandgap run. The four switches of the trim tree between tap t8 and tsel read 55 to 75 % of 4kT gds, and the start-up's latch switch reads negative. The comparator's input switch reads 75 to 81 %. The bench therefore finds every nfet that is fully on (overdrive above 0.3 V, drain voltage below 1 mV) at the operating point and replaces its reported channel term by 4kT gds |Z|², where Z is the transimpedance from a current across the switch to the output, taken from an ac run. A nan, a negative or a missing density fails the run. The correction leaves out the gate-induced and excess channel noise of the switch, which the long-channel value at zero drain voltage does not include, and it does not touch a PMOS or an nfet with more than 1 mV across it. The corrected switches give 0.9 to 1.9 % of the VREF density at 1 kHz at tt, slow_cold and fast_hot.
