Long PMOS mirrors that would not turn on
========================================

The first offset-loop OTA used pfet_01v8 diodes and mirrors with L = 2 um. Its integrator ran to the rail in the first closed-loop bench, because the diodes sat at 1.1 V source-gate voltage while carrying only 2 uA. In this kit the standard PMOS threshold rises from about 0.7 V at L = 0.15 um to about 1 V at L = 0.5 um and beyond (at 0.8 V and W/L = 4 the current falls from 2.8 uA to 40 nA, in a separate ngspice operating point at tt, 27 C).

Fix: every long-channel PMOS mirror in the OTA, the common-mode amplifier and the TIA bleed loads is pfet_01v8_lvt, whose threshold stays near 0.45 V.
