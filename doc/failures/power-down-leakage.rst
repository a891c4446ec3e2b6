Power-down leakage of the TIA
=============================

With the first power-down pulls the macro drew 62 uA at ff_hot. The lvt second-stage loads, 120 um wide, leaked 30 uA each into the output pull-downs, and after they were changed the lvt input pair still leaked 0.4 uA each into a grounded tail.

Fix: the second-stage loads are standard-threshold PMOS (their gate is driven by the common-mode amplifier, so the higher threshold costs nothing), and the first-stage tail is left free in power-down, so the input pair sits in a stack of two off devices. The TIA then leaks 76 nA at ff_hot. These currents are from separate ngspice operating points of each block in power-down at ff, 1.89 V and 100 C; the whole macro then drew 0.74 uA in the pd bench of sign-off run S1 (see the README).
