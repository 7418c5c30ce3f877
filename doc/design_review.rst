Design review
=============

The plan was reviewed before design work, from the specification and the plan alone, and reviewed again later by reading. DR22 onwards come from the corner crossings and from a review of the changed design by simulation, whose case decks are kept in tests/cases/review/ (run by hand, outside CI). Each finding below was worked through as a concrete case. The table keeps the failing case, its severity, what was done and the test or run that covers it. A run named here is a bench of signoff/maktrip.toml, at the corners of the locked limits unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At -40 C with 1 mV of amplifier offset against start-up, the Banba cell stalls in its dead zone below half of its final current, where neither pnp conducts. A stalled cell gives VREF near 0.37 V, and the release path fed by the same current could release reset.
     - Serious
     - A built-in start direction in the core worth more than 6 mV at the amplifier input across the dead zone, a start-up held on until the mirror current passes 70 % of nominal, and a supply_good that requires a live core current.
     - startup at every corner; the own row startup_cold_mismatch (30 samples at -40 C, typical corner)
   * - DR2
     - A PMOS-input amplifier cannot drive the mirror gates to VDDIO less V_SG at 3.3 V and above, so the loop does not regulate.
     - Serious
     - A two-stage amplifier, PMOS-input pair then an NMOS common-source stage with a PMOS load, whose output spans 0.3 V to VDDIO less 1.0 V.
     - loop at 2.4 V slow and 3.6 V fast; VREF at every corner through trim
   * - DR3
     - Equal steps of 1/r_T give trim steps near 22.5 mV, over the 22 mV limit, because each step also lifts V_BE1.
     - Serious
     - The tap positions are solved from the whole cell equation for equal trip steps by cells/bandgap_core.py.
     - trim_span and trim_step at 27 C at every corner
   * - DR4
     - A rising trip read at rst_n includes the release delay, so the hysteresis reads about 62 mV.
     - Serious
     - The rising trip and the hysteresis are read at the deglitched comparator output, and the falling trip at rst_n.
     - hysteresis_io and hysteresis_core (doc/benches.rst gives the nodes)
   * - DR5
     - The untrimmed three-sigma budget came to 98 mV and 58 mV, over the limits once the systematic error is added.
     - Serious
     - Amplifier offset sigma at most 0.7 mV, 0.2 % per mirror device, and a budget of 89 mV and 53 mV that keeps 10 mV for the scatter of a 30-sample estimate.
     - spread_io and spread_core
   * - DR6
     - Line regulation moves the core-range trip by up to 15 mV at 60 dB of loop gain, at the fast, hot corner at 3.6 V.
     - Serious
     - At least 70 dB of loop gain at every corner, and 5 mV of line regulation in both trimmed budgets.
     - trip_core_trimmed at slow_cold (2.4 V) and fast_hot (3.6 V) at -40, 27 and 125 C; loop prints dc_gain_db
   * - DR7
     - A compensation capacitor returned to ground cuts the mirrors off while VDDIO steps from 3.3 to 2.4 V at 1 V/us, and the core-range macro resets although vccd never moved.
     - Serious
     - Each capacitor returns to the rail that its node's transistor is referenced to. The amplifier's compensation sits on o1, which drives an NMOS from vss, so it returns to vss; the mirror master is a diode from VDDIO, so pbias follows VDDIO at once, and no capacitor joins pbias to vss. A first cut with a Miller capacitor from o1 to pbias failed the same case (doc/failures/bandgap-supply-step.md).
     - function (the core-range macro must stay released through the VDDIO steps); ripple_immunity; benches/blocks/bandgap_supply.sp
   * - DR8
     - With code 1000 at 2.70 V the trim reached only 151 mV upward.
     - Minor
     - 2.70 V lies midway between codes 0111 and 1000.
     - trim_span; trim prints the DC trip of every code in its log
   * - DR9
     - The release timer could fire before the reference settles at the fast corner.
     - Minor
     - The timer starts only once supply_good holds, and its delay is 16 to 40 us.
     - powerup_qualified at every corner
   * - DR10
     - Trimming a constant error with a PTAT correction leaves E(1 - T/300 K), so the drift budget was optimistic.
     - Minor
     - The curvature vertex is placed near 45 C. The trimmed-drift stretch row is expected to stay unmet unless the amplifier offset falls to about 0.4 mV.
     - the model's drift figure (the model is not built yet)
   * - DR11
     - The CI time estimate was low.
     - Minor
     - The code is chosen by DC sweeps at 27 C at every run, coarse on codes 0000 and 1111 only and fine around the line through them, on the macro's reference, divider_io and comparator (doc/failures/trim-search-dc-branch.md). The 16 code ramps run only at 27 C within 30 mV of each DC trip, and the other temperatures and the glitch bench sweep only the codes near 2.70 V.
     - the wall time that .ci/run prints (466 s and 526 s on 8 cores for the whole of make check, tests and signoff run, in two clean-clone runs)
   * - DR12
     - The supply budget left out the low-supply pull-up of reset_logic.
     - Minor
     - 1.0 uA budgeted, 11.7 uA in all.
     - supply_current
   * - DR13
     - Open straps leave nodes floating.
     - Minor
     - range and trim must be driven, as the datasheet's pin table says. No pull-downs are fitted.
     - the pin table in README.md
   * - DR14
     - Slow corner, -40 C: VDDIO rises slowly and sits at 1.6 V. The mirrors get far less than their design overdrive, VREF is about 0.27 V, and the comparator reports a good rail, so only supply_good holds reset. No bench dwelt there, and the fastest release delay hides the case on the power-up ramp.
     - Serious
     - The function profile holds VDDIO for 200 us at 1.2, 1.6, 2.0 and 2.3 V, rising and falling, with vccd at 1.50 V, and requires rst_n asserted throughout on both macros. supply_good reads the bandgap current against a reference of its own.
     - function and function_typical
   * - DR15
     - Trim codes under mismatch, tt, 27 C (bandgap_codes.sp, seeds 11 to 15): the largest VREF step was 6.49 to 7.09 mV, 23.4 to 25.5 mV at the VDDIO trip, because the PTAT tap segments were 0.32 to 1.04 um res_high_po with several per cent of mismatch each. Five segments were also below the 0.5 um that the kit's resistor generator can draw.
     - Serious
     - The tap segments are 5.73 um wide and R2a, R2b, R3 and the string bottom are built from equal 1.41 um units, so the segments no longer set the steps. The steps of one sample now move together with the amplifier offset (0.38 mV of step per mV of offset), and three attempts, recorded in doc/failures/bandgap-trim-step-mismatch.md, leave 3 of 30 samples over 22 mV (largest 22.227 mV) and 3 under 320 mV (smallest 316.73 mV). The pair that met both rows cycled on a fast supply ramp. Both rows stay in signoff/pending with these figures.
     - the own rows trim_step_mismatch and trim_span_mismatch (codes bench, 30 samples at tt, 27 C)
   * - DR16
     - The bandgap alone, VDDIO steady at 3.3 V and then carrying 200 mV, 20 MHz ripple with 1 ns edges: VREF settled 2.1 to 4.1 % low over the corners, because the ripple coupled into ea, eb and vrefraw through the mirror drains and was rectified in the pnp junctions.
     - Serious
     - MiM capacitors to vss of about 4 pF on ea, 0.25 pF on eb and 1 pF on vrefraw, placed in bandgap_amp, with ea kept slower than eb so the loop's negative path stays the faster one (doc/failures/bandgap-supply-ripple-shift.md). The capacitor on eb was later removed, because it let the start-up cycle at ss, low R and C, -40 C, 3.6 V (doc/failures/bandgap-startup-stall-lowrc.md). The shift is -3.45, -3.63 and -2.82 mV at the trip at tt, slow_cold and fast_hot on the schematic, with 80 to 86 degrees of margin in the loop bench.
     - the own row ripple_shift (glitch bench, within 10 mV at every corner); loop
   * - DR17
     - The untrimmed spread rows were met with 1 to 13 mV to spare, with a trip sigma of 1.24 % against the 0.84 % of the budget.
     - Serious
     - Each source's sigma was measured in its own block bench and tabulated in doc/sigma.rst. The amplifier offset (65 % of the variance) and the M3/M1 mirror ratio (29 %) lead. The rebuilt string and an amplifier pair of twice the area leave at least 27.3 mV on the VDDIO range and 15.9 mV on the core range at the three corners on the schematic (doc/failures/bandgap-spread-margin.md).
     - spread_io and spread_core at every corner with 30 samples; the block benches of doc/sigma.rst
   * - DR18
     - At slow_cold the power-up left VREF near 0 V for 3 us after the ramp, overshot to 1.8 V and released 42.8 us after the ramp, and at 125 C the start-up lets go at 37 % of nominal, near the dead-zone edge at about 32 %. No mismatch run covered 125 C.
     - Minor
     - The start-up comparator runs on four times the tail current with a quarter of the resistance, so it lets go about 6 us sooner at slow_cold, and the release delay is 22 us at tt instead of 25 us (doc/failures/bandgap_startup-slow-release.md). The overshoot remains.
     - the own rows powerup_release_margin (at most 40 us at every corner) and startup_cold_mismatch, now at -40 and 125 C
   * - DR19
     - Core range, vccd at 1.80 V, VDDIO stepping from 2.4 to 3.6 V in 10 ns at 125 C asserted rst_n for about 29 us (tt) and 43 us (ff, high resistors and capacitors), because the start-up's lift capacitor kicked the bandgap on every rising edge.
     - Serious
     - The start-up is armed only from a cold start or after a VDDIO collapse, by a latch and a zero-bias collapse detector (doc/failures/bandgap_startup-fast-step-reset.md).
     - function at every corner, whose profile now holds fast steps in 10 ns and 100 ns; the ff high-resistance crossing in doc/crossings.rst
   * - DR20
     - VDDIO range, tt, 27 C, VDDIO at 0 V for 100 ns: rst_n came back released while VREF was 0.44 to 0.88 V, because the released state is held as charge.
     - Serious
     - supply_good, deglitch, release_timer and reset_logic each clear their state on a VDDIO collapse with a detector that draws no current, and reset_logic holds rst_n asserted until its own RC has refilled (doc/failures/release-runt-after-interruption.md).
     - the own row interrupt_clear at every corner (interruptions of 0.1, 0.3 and 1 us to 0 V and to 0.5 V)
   * - DR21
     - The first drawn core ran e2 about 400 um and eb about 270 um across the cell (71 fF and 39 fF). With the extracted core, startup_cold_mismatch read up to 86 us against 40 us, because the branch currents near the dead zone are a few nA.
     - Serious
     - The PTAT string lies beside the pnp array and runs from e2 next to the array towards eb, and each link runs under its own devices, which brings e2 to 19.8 fF and eb to 6.4 fF (doc/failures/bandgap_core-layout-startup.md, doc/layout.rst).
     - startup and startup_cold_mismatch with the extracted core; the core row core_port_shift, DRC and LVS in signoff/bandgap_core.toml
   * - DR22
     - Crossing ff, high resistors and capacitors, 125 C, 2.4 V: the core-range reset came 1.1 us late in the brown-out dip, because supply_good's supply threshold falls to about 1.95 V there and its comparator decided slowly, and the power-up release took 42.0 us against the own 40 us.
     - Minor
     - supply_good's comparator tail is doubled to about 0.24 uA, so it decides twice as fast, and the release timer's threshold resistor is 3.5 Mohm, which gives 18.2 us of delay at tt and 26.1 us at this crossing (doc/failures/crossing-ff-highrc-hot.md). A row cannot be held at a crossing, because a row's at key sets no process or resistor corner, so the case is kept by make crossings.
     - make crossings (doc/crossings.rst); function and powerup_release_margin at the locked corners
   * - DR23
     - Crossing ss, low resistors and capacitors, -40 C, 3.6 V: the bandgap took 67.5 us to settle after the fast ramp, because the start-up comparator stays live after the armed latch sets and each undershoot of VREF below its release level fired it again, a relaxation cycle of about 5 us that the 0.25 pF ripple shunt on eb made deep enough to repeat.
     - Serious
     - The shunt on eb is removed, which stops the first undershoot at 0.588 V, above the release level, and the start-up settles in 23.6 us there with the extracted core. The comparator still fires on any undershoot below its release level (doc/failures/bandgap-startup-stall-lowrc.md).
     - make crossings (doc/crossings.rst); startup at every corner
   * - DR24
     - A deep brown-out at -40 C: VDDIO falls at 1 V/us from 3.3 V and holds at 1.4 to 1.6 V (slow_cold, and tt at -40 C). rst_n is asserted, then released again about 30 us later with VREF at 0.34 V, and stays released through the hold, because o1 keeps its charge and drags pbias to vss, supply_good's starved pair leaves decide high as charge, and the timer runs from the fully-on mirror (tests/cases/review/brownout_hold.sp).
     - Serious
     - reset_logic, deglitch and supply_good each hold an under-voltage detector with no bandgap bias (a diode-connected PMOS over 8 Mohm, about 0.6 uA a copy), which fires below 2.05 V at ss, -40 C, 1.73 V at tt and 1.27 V at ff, 125 C, and clears ready, the filter, rail_ok, decide and good_raw while VDDIO is low (doc/failures/release-deep-brownout-hold.md). The profile with these holds gives 3691 errors at slow_cold on the cells before the fix.
     - function at every corner, whose profile now holds 1 V/us falls into 100 us holds at 1.4, 1.5 and 1.6 V and a 10 ns fall to 1.3 V
   * - DR25
     - A 10 ns fall from 3.3 to 1.3 V at slow_cold: the VDDIO-range macro asserted rst_n only 32 us later, and dips to 1.3 V of 1, 3 and 10 us asserted nothing.
     - Serious
     - The under-voltage detector of DR24 asserts the fall within 4.1 us and the 3 and 10 us dips. A 1 us dip to 1.3 V at slow_cold still leaves rst_n released for 0.76 us after VDDIO returns, with VREF more than 1 % off, until supply_good asserts it. Three attempts on the detector's filtering, recorded in doc/failures/release-fast-fall-low-hold.md, did not close it, so the case stays open in signoff/pending.
     - function (the 10 ns fall to 1.3 V); tests/cases/review/supply_dips.sp for the 1 us dip, by hand
   * - DR26
     - Interruptions to 0 V shorter than the own row's 0.1 us (2 to 100 ns, 5 or 10 ns edges) gave full-swing runts of 25 to 183 ns with VREF 12 to 17 % low at fast_hot, slow_cold and the ff high-R/C crossing, because the collapse pulse lasted only as long as the interruption (tests/cases/review/short_interruptions.sp).
     - Serious
     - The clearing is held on for 0.4 to 1 us after VDDIO is back, through a slow node refilled through 4 Mohm into 0.5 pF, and 50 fF from the under-voltage flag to VDDIO lifts the flag with the returning supply (doc/failures/release-runt-short-interruption.md).
     - interrupt_clear at every corner, whose interruptions now include 10, 20 and 50 ns to 0 V
   * - DR27
     - Dips that stay above both detectors (to 1.3 to 2.0 V for 0.1 to 1 us) assert nothing, and VREF stays more than 1 % off for up to 7 us afterwards while rst_n is released.
     - Minor
     - The specification does not ask for an assertion on such short dips, and the trip is off by the VREF error for those microseconds. A restart of the release delay whenever VREF leaves 1 % cannot be used, because the 10 ns steps between 2.4 and 3.6 V, where rst_n must stay released, move VREF by up to 1.8 %. The release delay now restarts on a dip by level instead (DR28).
     - tests/cases/review/supply_dips.sp, by hand
   * - DR28
     - The dips of DR27, run with supply_dips.sp at tt and slow_cold to 1.3, 1.6 and 2.0 V: rst_n stayed released with VREF more than 1 % off for up to 5.3 us (tt, 0.3 us to 1.3 V) and 4.1 us (slow_cold, 1 us to 1.6 V).
     - Minor
     - A dip detector in supply_good (a node a PMOS threshold below VDDIO, tied to VDDIO by 50 fF and pulled down by a mirror copy, that drops good) restarted the release for most of these dips. It was taken out again after the review of the changed design (DR33, DR34), and the case stays open after three recorded attempts (doc/failures/release-short-dips-vref.md, signoff/pending).
     - tests/cases/review/supply_dips.sp at tt and slow_cold, by hand
   * - DR29
     - The sigma table took the M2/M1 mirror ratio as a delta-VBE error alone (2.3 mV of VDDIO trip sigma), so its sum fell 4 mV short of the transistor samples, and the mirrors' weight in the spread and the drift was hidden.
     - Minor
     - The error model solves the cell and gives M2/M1 15.6 mV, next to the amplifier offset's 16.3 mV, with a total within the scatter of the 30-sample runs (doc/failures/sigma-mirror-ratio-weight.md, doc/model.rst).
     - model bench at every corner (model.untrimmed_sigma_mv); make records
   * - DR30
     - The trimmed VDDIO trip drifts by 31.6 mV (3 sigma, model at tt) against the stretch row's 25 mV. 12.9 mV of it is the curvature of V_BE at the trimmed code, and the amplifier offset and the mirror ratios add most of the rest, because a PTAT trim leaves a constant error E as E (1 - T/T_trim).
     - Minor
     - Not mended. The model shows that the cell sits at the resistor balance with the least drift, so the row needs a smaller offset, better mirrors or a curvature correction. The stretch row is printed and listed in signoff/pending (doc/model.rst).
     - model bench at every corner (model.drift_mv)
   * - DR31
     - The kit's nfet_g5v0d10v5 reports too little or negative channel noise when it sits fully on with no drain current, so a .noise run of the bandgap through its trim tree, or of the comparator through its input switch, reads low.
     - Minor
     - The noise estimate finds every such switch at the operating point and replaces its term by 4kT gds |Z|^2 from an ac run, and it fails on a nan, negative or missing density (doc/benches.rst).
     - model bench at every corner (model.noise_io_mv, model.noise_core_mv, model.resistor_ratio)
   * - DR32
     - Two neighbouring taps wired to each other's switch in the tap tree pass the trimmed-trip rows, because the trim simply picks the other code. Only the code steps and a model of the intended taps show it.
     - Minor
     - The planted fault tests/faults/trim_tap_swap.patch swaps t7 and t8 in bandgap_trim. It moves model.error_mv from 0.08 to 21.8 mV at tt, and the row model_agreement catches it.
     - [[fault]] of signoff/maktrip.toml on model_agreement
   * - DR33
     - With the dip detector of DR28, its firing level falls to 1.34 V at fast_hot (1.81 V at tt, 2.10 V at slow_cold), so a 0.3 us dip to 1.4 V at fast_hot asserts nothing and leaves rst_n released with VREF 17.5 % low, more than 1 % off for 6.30 us (tests/cases/review/dip_detector_level.sp, supply_dips.sp).
     - Minor
     - The dip detector was taken out (doc/failures/release-short-dips-vref.md).
     - tests/cases/review/dip_detector_level.sp and supply_dips.sp, by hand, on the cells with the detector
   * - DR34
     - With the dip detector of DR28, a dip that is only just caught drops good so briefly that the release timer's done returns before its comparator has seen the emptied ramp: a 10 ns reset pulse and then release with VREF 9.7 % low (slow_cold, 80 ns to 1.3 V), or a 72 ns released runt with VREF 6.0 % low (tt, 60 ns to 1.3 V) (tests/cases/review/dip_runt.sp). The detector creates runts where the macro before it left rst_n alone.
     - Serious
     - The dip detector was taken out, which removes the runts (doc/failures/release-short-dips-vref.md). A detector for short dips would need a minimum width on the drop of good, and its own review.
     - tests/cases/review/dip_runt.sp, by hand, on the cells with the detector
   * - DR35
     - Under mismatch at slow_cold, supply_good's comparator reads bad at a VDDIO of 2.4 V, so the core range holds reset in 2 of 30 samples of trip_core (samples 9 and 15) and in tests/cases/review/core_steps_probe.sp with seed 6. Its falling threshold at ss, -40 C had a sigma of 57 mV about 2.24 V, because near the threshold every millivolt of comparator offset moves it by about 16 mV. It was there before the shared detectors and the dip detector.
     - Serious
     - The comparator pair is now W 16 L 8 with a W 4 L 16 load, which halves the sigma to 29 mV (doc/failures/supply_good-threshold-mismatch.md). All 30 samples of trip_core at slow_cold now release, and spread_core there reads 1.5533 to 1.6376 V.
     - trip_core with 30 samples at slow_cold (signoff sim, outside CI); function, brownout, powerup and interrupt at tt, slow_cold and fast_hot; function and powerup at the four crossings
   * - DR36
     - The loop bench's break between aout and pbias also opens xp2's diode connection, so its 78.9 to 85.9 degrees overstate the closed loop's margin.
     - Minor
     - Stated where the figure is given.
     - Not covered; this bench cannot measure it.
