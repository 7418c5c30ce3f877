# Model bench: mismatch copies that did not solve

## Case

The first model bench at tt put 60 copies of each block into one deck to take its mismatch sigma from a single run. Two decks failed:

- The 60 amplifiers of amp_copies (bandgap_amp with ea held at V_BE1) all came out with eb at 0 V and tsel less ea at -663 mV. Every stepping method failed, and ngspice fell back to a transient operating point.
- The 120 comparators of the comparator deck, swept together in 0.1 mV DC steps, ran for 15 minutes and took 2.5 GB before the run was stopped.

## Cause

The amplifier takes its tail current from pbias, which it drives itself. With no current anywhere, it has a second operating point, and the solver reached that one first in the large deck. The comparator's sweep needed gmin stepping at almost every step, and the solver's time grew much faster than the number of copies (2 s for 10 comparators, 11 s for 30 and 390 s for 120 in one operating point).

## Fix

Every amplifier copy now starts from the node voltages of the nominal amplifier run (.nodeset), and every bandgap copy from the nominal pbias and 0.75 V on VREF. The comparator trip is now found from one operating point: a bench servo moves the tap until the output sits at half of the supply. It agrees with the DC sweep within its 0.1 mV step at -40, 27 and 125 C. Each range gets its own deck of 30 comparators, which both see the same draws, as the macro's one comparator does. The whole model bench now takes about 3 minutes at each corner on one thread.
