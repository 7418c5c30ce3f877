# Sigma table: the M2/M1 mirror ratio weighed too little

## Case

doc/sigma.rst gave the M2/M1 mirror ratio 2.3 mV of VDDIO trip sigma (1.2 % of the variance), and its sum of sources, 21.1 mV, fell short of the 25.2 mV of the 30 transistor samples of trip_io at tt. The error model, with the ratio's sigma from 60 copies (0.38 %), gives it 15.6 mV, and its total of 24.9 mV lies within the scatter of 30-sample runs (25.2 mV on those cells, 21.3 mV in the make check of 779d378).

## Cause

The table took a ratio error e as a delta-VBE error of V_T e, scaled by the PTAT gain. It also moves the split of the ea branch between Q1 and R2a, so I_Q1/I_Q2 moves by about e (1 + V_BE1/(R2a I_Q1)), close to 2e. The loop then moves the PTAT current by about 0.9 e and Q1's current by about 2.8 e.

## Fix

doc/sigma.rst now points to the model's breakdown (doc/model.rst). The mirror ratios and the amplifier offset share the leading place, and a lower trip spread or a lower trimmed drift must reduce both.
