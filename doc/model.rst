Error model
===========

The error model predicts the falling trip of the macro from the values of its blocks, so that you can see which error sets the trip, carry the trim over temperature, and run the long mismatch records that CI cannot. It lives in model/ and is driven by the model bench (benches/model_bench.py), which takes every parameter from block runs at the corner that it runs at.

Equations
---------

The reference is a Banba cell. The amplifier holds the selected tap at the voltage of Q1's emitter, so the tap resistance r_T carries delta-VBE, and each mirror branch carries V_BE1/R2 plus that PTAT current:

    VREF = R3 (V_BE1 / R2 + delta-VBE / r_T),   delta-VBE = V_T ln(8 I_Q1 / I_Q2)

Written as (R3/R2) [V_BE1 + (R2/r_T) delta-VBE], it is a first-order reference of the form V_BE + m (delta-VBE / R) R_PTAT, with R = r_T, R_PTAT = R2 and m = 1, scaled by R3/R2. model/reference.py holds these equations and the error terms of such a reference as given in Error Sources in First Order Bandgap References (poster), sections "Error due to Resistor Mismatch", "Error due to Resistor Temperature Drift", "Error due to Resistor Tolerance" and "Error Due to Transistor Mismatch". Each function takes the circuit's values as arguments, so the same terms evaluate the poster's own cell (m = 3) and this one.

The trip is then

    V_trip = (VREF + V_os,comparator) / k - lag

where k is the released ratio of the watched divider and lag is how far the deglitched output falls below the DC trip on the 1 mV/us ramp.

model/cell.py solves the cell without the first-order shortcuts, because a 5 mV agreement on the trip leaves about 1.4 mV on VREF. It takes V_BE of Q1 and of the eight Q2 units from the block run's table, the amplifier's offset (tsel less ea), the mirror ratios M2/M1 and M3/M1, R2a and R2b apart (R2b is 2 % low, which is the start direction), and the string above the tap (eb to tsel), and it finds the Q2 current at which both mirror branches agree. The unit test tests/test_model.py checks that this solve reduces to the Banba equation when the cell is ideal.

Trim
----

The model applies the trim as the product does. At 27 C it takes the DC trip of every code on the VDDIO range and picks the code nearest 2.70 V (a tie goes to the lower code). That code stays in place at every temperature and on the core range.

A PTAT trim cancels the PTAT part of an error at every temperature, but a constant error E is trimmed with a PTAT correction and leaves E (1 - T/T_trim). The amplifier offset, the comparator offset and the mirror errors therefore set the drift of the trimmed trip, together with the curvature of V_BE.

Parameters and block runs
-------------------------

The model bench writes each block run into its own run folder and collects the results in parameters.json there. No value of a run is typed into the model.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run (deck in the run folder)
     - Conditions
   * - V_BE of one pnp unit and of eight units at the same current
     - pnp: kit pnp units fed by a current source, 0.05 to 3 uA
     - -40 to 125 C in 1 C steps
   * - R2a, R2b, R3, and the string above and below each tap (r_above, r_T)
     - core: 16 copies of the drawn bandgap_core, ports and e2 held at -0.1 V and one tap at 0 V, so each source reads resistors alone
     - -40 to 125 C
   * - Released ratio of divider_io and divider_core
     - divider: the dividers at 2.70 V and 1.60 V with rail_low at vss
     - -40 to 125 C
   * - Amplifier offset and mirror ratios
     - amp: bandgap_amp with ea held at the cell's V_BE1, tsel tied to eb, M2 into a bench load and vrefraw at 0.75 V
     - -40, 27 and 125 C, at a VDDIO of 2.70 V and at the corner's supply
   * - Comparator offset
     - comparator: the comparator with an ideal 0.75 V reference, a bench servo holding its output at half of its supply
     - -40, 27 and 125 C, VDDIO range at 2.70 V, core range at the corner's supply
   * - Ramp lag
     - lag: divider_io, comparator and deglitch on a 1 mV/us VDDIO ramp through the DC trip
     - -40, 27 and 125 C
   * - Mismatch sigmas
     - pnp_pairs, core_copies, amp_copies, loop_copies, comparator_io_copies, comparator_core_copies, divider_copies: copies of each block in one deck, each with its own draw of the kit's mismatch models
     - 27 C, 60 copies (30 bandgaps for the offset in the loop, 30 comparators)

The values between the three temperatures of the amplifier, comparator and lag runs follow the parabola through them. The core range takes the lag of the VDDIO-range chain. This is an approximation, which holds because the deglitch filter, the same on both ranges, sets most of the lag and both rails ramp at 1 mV/us. The model draws each mismatch source from a normal distribution with the sigma of its copies. The amplifier offset is the one measured in the loop (tsel less ea in whole bandgaps), because that is the offset that acts. A string error scales every tap together, so the model does not hold the step-to-step mismatch of the taps (the trim_step_mismatch row holds that on the transistors).

The area ratio of Q2 to Q1, the saturation-current spread and the curvature of V_BE are in the pnp tables and in the delta-VBE sigma of the pairs. The resistor tolerance and the resistor temperature drift are in the resistor values at the corner's resistor corner and temperature.

Results at tt
-------------

The figures in this section come from the model bench in the make check of commit 779d378 (.ci/run on a clean clone), with the extracted bandgap core, and from ``make records`` on its parameters at tt. The model bench prints them at each corner of every ``signoff run``, and the datasheet's table gives the figures of the last whole run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (transistors, model)
     - Trimmed VDDIO trip, transistors
     - Model less transistors, ramp
     - Model less transistors, DC
     - Trimmed drift, 3 sigma (model)
   * - tt
     - 0111, 0111
     - 2.6874 V
     - 0.08 mV
     - -0.17 mV
     - 31.6 mV
   * - slow_cold
     - 0111, 0111
     - 2.6894 V
     - 0.06 mV
     - -0.20 mV
     - 31.2 mV
   * - fast_hot
     - 1000, 1000
     - 2.7071 V
     - 0.20 mV
     - -0.48 mV
     - 32.1 mV

The model also follows the transistors over temperature. At tt with code 0111, it gives 2.6746 V at -40 C and 2.6843 V at 125 C, where the trim bench of the same run gave 2.6747 V and 2.6859 V.

Untrimmed spread
----------------

Over 10,000 draws the model gives an untrimmed VDDIO trip of 2.7091 V with a sigma of 24.9 mV at code 1000 and 27 C. The 30 transistor samples of trip_io gave a mean of 2.7090 V with a sigma of 21.3 mV in the same run, and 25.2 mV on earlier cells (doc/sigma.rst). A 30-sample sigma scatters by about 13 %, so the two agree within about one sigma of that scatter. The core range gives 14.8 mV against 13.0 mV and 14.9 mV. At the corners' own temperatures the model gives 24.6 mV (slow_cold, -40 C) and 25.1 mV (fast_hot, 125 C), where 30 samples gave 23.0 and 20.4 mV (doc/sigma.rst). The sigma of each source alone is:

.. list-table::
   :header-rows: 1

   * - Source
     - VDDIO trip sigma
     - Core trip sigma
   * - Amplifier offset in the loop (0.59 mV)
     - 16.3 mV
     - 9.6 mV
   * - Mirror M2/M1 (0.38 %)
     - 15.6 mV
     - 9.2 mV
   * - Mirror M3/M1 (0.34 %)
     - 9.1 mV
     - 5.4 mV
   * - Comparator offset (1.62 mV)
     - 5.8 mV
     - 3.4 mV
   * - pnp delta-VBE (0.075 mV)
     - 1.8 mV
     - 1.1 mV
   * - Divider ratio (0.043 %, 0.073 %)
     - 1.2 mV
     - 1.2 mV
   * - String, R3, R2b, R2a
     - 1.1, 0.9, 0.5 and 0.2 mV
     - 0.6, 0.5, 0.3 and 0.1 mV

The M2/M1 ratio weighs far more than doc/sigma.rst estimated. A ratio error e in the eb branch does not only move delta-VBE by V_T e. It also moves the split of the ea branch between Q1 and R2a, so I_Q1/I_Q2 moves by about e (1 + V_BE1/(R2a I_Q1)), close to 2e, and the loop then moves the PTAT current by about 0.9 e and Q1's current by about 2.8 e. The model's total of 24.9 mV lies within the scatter of the transistor samples, while the sum of doc/sigma.rst fell 4 mV short of the 25.2 mV that those samples gave on the earlier cells.

Trimmed drift
-------------

The stretch row trimmed_drift asks for 25 mV. The model gives 31.6 mV over 10,000 draws at tt, so the row is not met. Without mismatch the trimmed trip moves by 12.9 mV between 27 C and -40 C, from the curvature of V_BE. With one source at a time the 3-sigma drift is 27.1 mV for the amplifier offset and 22.2 mV for each mirror ratio, and 17.7 mV for each of the small sources. The small sources already lift it from 12.9 mV, because they push some parts to the next code, whose PTAT share gives a larger curve.

Scaling R2a and R2b in the model, with R3 scaled to keep the trip at 2.71 V, moves the drift to 33.2 mV at 0.98 and 33.6 mV at 1.02, so the cell sits at the balance that gives the least drift. A drift within 25 mV needs a smaller amplifier offset and better mirror matching together, or a curvature correction. The larger input pair that would halve the offset made the loop cycle on a fast supply ramp (doc/failures/bandgap-amplifier-large-pair.md).

Noise
-----

The model bench also estimates the trip noise from .noise runs of the bandgap, the dividers and the comparator, as doc/benches.rst describes. At tt it gives 0.50 mV rms on VDDIO and 0.29 mV rms on vccd, over the comparator's bandwidth of about 4 kHz. It is an estimate from small-signal .noise, because ngspice has no periodic noise analysis and its devices make no noise in a transient run. VREF makes almost all of it.

Records
-------

``make records`` runs the model on the parameters of the last sign-off run's model bench at tt (build/signoff/maktrip/spec/model/tt/parameters.json) and writes build/model/records.json: the untrimmed trip of both ranges over 10,000 draws, the trimmed trip of both ranges over temperature as its mean and 3-sigma band, the sigma of the untrimmed trip by source, and the drift by source. ``make datasheet`` plots them against the transistor runs.
