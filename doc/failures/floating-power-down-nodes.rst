Power-down state that stalled the transient
===========================================

The first wake-up transient advanced at about 30 ps a step with 37 Newton iterations a step, and 3 us of simulated time did not finish in 10 minutes. In power-down the TIA's inputs, tail, first-stage outputs and resistor network were held only by femtoampere leakage; with ambient light the input sat at 0.66 V through a barely conducting Rf switch. The default current tolerance of 1 pA cannot be met on such nodes.

Fix: in power-down the TIA pulls its inputs and outputs to vss and its first-stage outputs to vdd, so every node has a conducting path, and the transient decks set abstol to 100 pA (1 pA in the power-down bench, which measures leakage). The 3 us run then takes about 12 s. These step counts and times come from separate ngspice transients of the analog blocks at tt, before and after the fix.
