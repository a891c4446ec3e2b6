Offset loop low corner with fast transistors and high passives at 0 C
=====================================================================

The sign-off corners pair fast transistors with low passives, and the first crossing runs paired them with high passives only at 100 C. Run X3, `make crossings` with passives against transistors at both ends of the temperature range, found the offset loop's low corner at 259.4 kHz at ff, 1.89 V, 0 C with high passives (ff_rc_high_cold), 60 dBohm and 30 uA, against at most 200 kHz. The 66 dBohm step read 193.5 kHz there, and the same case at 100 C (ff_rc_high) 191.4 kHz. The receiver still did its job at that crossing, so this was a missed limit and not a broken link.

Decomposition
-------------

The low corner is the offset loop's unity-gain frequency, Zt A1 gm_ota gm_sink / (2 pi C_int), with Zt the transimpedance from the sink to outp minus outn, A1 the gain of the slicer's first stage from outp minus outn to s1p minus s1n, gm_ota / (2 pi C_int) the amplifier into the integrator and gm_sink the sink's transconductance from vint. A decomposition deck (the ac bench's circuit with the sink pin brought out through a 0 V source) printed each term in the closed loop at 1 MHz, where the integrator dominates, together with the operating point of the amplifier and the two sinks (run L1, on the design of S6, schematic aoc with the extracted tia). The product of the terms times 1 MHz agrees with the ac bench's low corner within 1%.

.. list-table:: Terms of the offset loop at 60 dBohm and 30 uA (run L1)
   :header-rows: 1

   * - corner
     - Zt (ohm)
     - A1
     - gm_ota / (2 pi C_int) (kHz/V)
     - gm_sink (uS)
     - low corner (kHz)
   * - tt
     - 1014
     - 4.25
     - 232
     - 153
     - 153
   * - ff, 1.89 V, 0 C, passives low (ff_cold)
     - 782
     - 3.95
     - 332
     - 127
     - 130
   * - ff, 1.89 V, 0 C, passives high (ff_rc_high_cold)
     - 1064
     - 5.22
     - 263
     - 179
     - 262
   * - ff, 1.89 V, 100 C, passives high (ff_rc_high)
     - 1023
     - 4.43
     - 203
     - 211
     - 194

From low to high passives at 0 C the transimpedance rose 1.36 times and the slicer's resistor-loaded first stage 1.32 times, while the MIM corner took 0.79 times off the integrator's term. The sink's transconductance rose 1.41 times instead of falling with its degeneration: at high passives the low-noise sink's 8 kOhm drops more for the same current, so vint sits higher and the high-current sink behind its follower starts earlier (6.4 uA in it against 1.3 uA). The amplifier ran its tail from a copy of the bias block's reference current, so its weak-inversion transconductance, I / (n kT/q), fell 1.30 times from 0 to 100 C (18.8 to 14.5 uS a side at 60 dBohm).

Fix
---

The tail units of the amplifier now mirror a weak-inversion reference of n kT/q ln(8) across 78 um of res_high_po (w = 0.35 um), a beta multiplier of 1 uA at tt with an lvt mirror. Its transconductance is then ln(8) / (n R) times the unit count, flat in temperature and inverse to the resistor corner, which the transimpedance, the slicer's load and the sink's degeneration share, so the loop gain keeps neither. A copy of the reference against a 0.2 uA slice of ib starts it: until the copy wins, a PMOS feeds the reference's diode. The acquisition current, the follower and the pedestal reference still come from ib. The bias bench prints the time from power-down release until the reference gives 100 nA a unit, held by the project row aoc_ref_startup (at most 1 us, 0.40 to 0.66 us in runs S7 and X5), and the fault missing_startup deletes the start-up device, after which the reference stayed off in the bias bench at tt, ff_hot and ss_rc_low_hot.

Attempts
--------

The first cut used pfet_01v8 for the reference's mirror and 73 um of resistor, and gave at most 168.6 kHz over the five sign-off corners and four crossings (run L2). Its mirror diode sat at 1.23 V source-gate voltage at tt, the long-channel threshold of failure note "Long PMOS mirrors that would not turn on", which leaves too little headroom at 1.71 V. With the lvt mirror the current rose 7% and the low corner reached 181.7 kHz, and 78 um of resistor brought it to 170.9 kHz (run L3, at the five sign-off corners and six crossings). Fewer units in the 60 dBohm group, without the reference, would have lowered that step alone and left the 66 dBohm step at 193.5 kHz.

Offset left at the slicer
-------------------------

The reference's devices come ahead of the amplifier in the netlist, so every mismatch sample drew the amplifier's devices anew. On the new draws, `make crossings` (run X4) left 4.98 mV at the slicer at ss_rc_low_hot, and the offset bench at the sign-off corners (run O2) 4.47 mV at ff_hot, both in sample 3 at 78 dBohm with 30 uA, against within 4 mV. The operating point of that sample gave 14.5 mV across s1p and s1n. The two lvt mirror pairs of the amplifier had threshold differences of 8.7 and -7.3 mV, which add, and through the mirrors' transconductance ratio of 0.6 to the input pair they gave about 9.6 mV of it. The input pair (1.2 mV) and the nmos mirror (1.9 mV) gave the rest with the loop's own residual. The mirrors had been held at 4 by 4 um for the loop's phase margin with 100 uA of light (failure note "Offset loop out of range in the dark"). At 6 by 6 um the same draws shrink by a third, and the offset bench gives at most 3.51 mV (run O3). The phase margin at 78 dBohm with 100 uA of light is then 57.8 deg at ff_rc_high_cold and 59.9 deg at ss_cold (70 deg with 4 by 4 um), and at least 82 deg with 0 and 30 uA.

Result
------

With both changes the low corner lies between 45.7 and 154.1 kHz at the five sign-off corners (run S7) and between 44.5 and 164.7 kHz at the seven crossings (run X5), against 44.3 to 161 kHz (run S6) and 31.1 to 259.4 kHz (run X3) before. The highest figures stay at 60 dBohm with 30 uA at high passives, where the high-current sink's earlier start still raises the sink's transconductance (164.7 kHz at ff_rc_high_cold, 161.2 kHz at ss_cold_hv), and the 60 dBohm group keeps its six units for that reason. The larger mirrors lower the loop's phase margin at 0 and 30 uA from about 85 to 82.7 deg, and the closed loop now peaks by up to 0.98 dB near 600 kHz (ff_cold, 78 dBohm, 30 uA), where the peaking row read at most 0.68 dB before, against under 1.5 dB.

The listed misses moved as follows from run S6 to run S7. The ambient step at ff_hot still loses 317 bits and does not recover within the run, and the recovery at the other corners is 0.89 to 3.87 us (0.87 to 3.90 us before). The stretch gain step error is 2.60 dB at ff_hot (2.58 dB). The stretch sensitivity is 3.35 to 5.57 uA pp (3.89 to 7.59 uA pp), mostly because the worst trip centre of the 8 samples was drawn anew, and at ff_hot also because the faster loop there cut the residual of the light's average from 20.7 to 16.9%.
