Corner crossings
================

The sign-off corners pair slow transistors with low supply and high resistance and fast transistors with high supply and low resistance. The specification's ranges also allow the crossings below, where each block's shortest benches are run once by `make crossings` (configuration benches/crossings.toml), outside CI. The tia leaf is simulated from its C-only extraction, the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - res and cap
   * - ss_cold
     - ss
     - 1.71 V
     - 0 C
     - high
   * - ss_cold_hv
     - ss
     - 1.89 V
     - 0 C
     - high
   * - ff_hot_lv
     - ff
     - 1.71 V
     - 100 C
     - low
   * - ss_rc_low
     - ss
     - 1.71 V
     - 0 C
     - low
   * - ss_rc_low_hot
     - ss
     - 1.71 V
     - 100 C
     - low
   * - ff_rc_high
     - ff
     - 1.89 V
     - 100 C
     - high
   * - ff_rc_high_cold
     - ff
     - 1.89 V
     - 0 C
     - high

The first run of the bias bench at these corners, on the first cut, gave vref from 1.006 V (ss_rc_low) to 1.206 V (ff_rc_high), because vref was 0.44 vdd plus a current into the divider's resistance and so fell with the resistor corner just where the input pair's tail has least headroom. vref now follows an lvt replica of the input pair's gate-source voltage plus 40% of the supply above it, and the project row vref_range holds it between 1.0 and 1.25 V at the sign-off corners.

Results
-------

Run X3 is `make crossings` on 2026-12-24 with the design of run S6, at the seven crossings above. The psrr, psrr_3sigma, offset_residual and offset_integrator rows are over 8 mismatch samples, the others at the nominal point. A range covers the gain steps, ambient light levels and samples that the row asks.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold
     - ss_cold_hv
     - ff_hot_lv
     - ss_rc_low
     - ss_rc_low_hot
     - ff_rc_high
     - ff_rc_high_cold
   * - bandwidth (MHz)
     - at least 70
     - 143.5 to 163.7
     - 143.8 to 165.1
     - 101.1 to 111.2
     - 156.2 to 178.7
     - 126.6 to 137.4
     - 93.9 to 101.9
     - 114.4 to 121.9
   * - peaking (dB)
     - under 1.5
     - 0.10 to 0.68
     - 0.10 to 0.66
     - 0.11 to 0.62
     - 0.10 to 0.62
     - 0.10 to 0.56
     - 0.07 to 0.34
     - 0.12 to 0.37
   * - offset loop low corner (kHz)
     - at most 200
     - 66.8 to 160.6
     - 70.4 to 174.1
     - 42.1 to 111.2
     - 52.3 to 105.8
     - 31.1 to 80.8
     - 57.6 to 191.4
     - 98.0 to 259.4
   * - gain step error (dB, stretch)
     - within 1
     - 1.39 to 2.15
     - 1.22 to 1.90
     - 1.49 to 2.43
     - 0.43 to 1.11
     - 0.86 to 1.17
     - 0.20 to 1.06
     - 0.58 to 0.82
   * - noise (nA)
     - at most 40
     - 32.27
     - 32.29
     - 39.20
     - 33.49
     - 39.96
     - 37.69
     - 31.29
   * - supply rejection (dB)
     - at least 30
     - 38.1 to 41.8
     - 39.6 to 42.2
     - 43.1 to 46.9
     - 41.1 to 45.4
     - 42.5 to 47.4
     - 41.2 to 44.5
     - 42.3 to 45.1
   * - supply rejection, mean minus 3 sigma (dB)
     - at least 30
     - 36.3
     - 37.8
     - 41.8
     - 38.9
     - 39.9
     - 39.5
     - 40.5
   * - output common mode below supply, 30 MHz (dB)
     - at least 20
     - 30.1
     - 35.5
     - 34.9
     - 31.5
     - 33.6
     - 35.8
     - 36.2
   * - output common mode below supply, 100 MHz (dB)
     - at least 21
     - 41.6
     - 48.7
     - 39.6
     - 53.5
     - 41.1
     - 46.0
     - 50.1
   * - input common mode below supply, 100 MHz (dB)
     - at least 36
     - 38.7
     - 38.9
     - 37.8
     - 37.9
     - 38.1
     - 39.0
     - 38.9
   * - vpd below supply, 100 MHz (dB)
     - at least 40
     - 52.9
     - 53.0
     - 57.3
     - 55.5
     - 56.1
     - 54.6
     - 54.1
   * - transimpedance loop phase margin (deg)
     - at least 45
     - 63.6
     - 63.8
     - 82.4
     - 66.3
     - 72.8
     - 80.1
     - 75.3
   * - common-mode loop phase margin (deg)
     - at least 45
     - 77.9
     - 77.9
     - 75.8
     - 75.8
     - 75.3
     - 77.8
     - 78.3
   * - offset loop phase margin (deg)
     - at least 45
     - 85.6
     - 85.5
     - 86.4
     - 86.0
     - 86.8
     - 85.1
     - 85.0
   * - offset left at the slicer (mV)
     - within 4
     - -1.04 to 1.82
     - -1.01 to 1.75
     - -1.48 to 2.71
     - -1.39 to 2.25
     - -1.68 to 2.97
     - -1.08 to 2.09
     - -0.94 to 1.55
   * - offset integrator (V)
     - 0.3 to 1.5
     - 0.66 to 1.39
     - 0.67 to 1.40
     - 0.57 to 1.22
     - 0.66 to 1.31
     - 0.60 to 1.26
     - 0.59 to 1.27
     - 0.64 to 1.36
   * - slicer kick (mV)
     - at most 1
     - 0.51
     - 0.51
     - 0.23
     - 0.35
     - 0.27
     - 0.35
     - 0.40
   * - slicer hysteresis (mV)
     - 1 to 10
     - 2.2
     - 2.3
     - 4.6
     - 2.0
     - 4.0
     - 3.7
     - 2.5
   * - window span (dB)
     - at least 6.02
     - 9.69
     - 9.71
     - 9.35
     - 9.70
     - 9.52
     - 9.60
     - 9.71
   * - low window delay margin (ns)
     - at least 1
     - 3.64
     - 3.78
     - 3.56
     - 3.60
     - 3.40
     - 3.60
     - 3.88
   * - high window delay margin (ns)
     - at least 1
     - 4.54
     - 4.62
     - 4.32
     - 4.44
     - 4.16
     - 4.14
     - 4.64
   * - vref (V)
     - 1.0 to 1.25
     - 1.119
     - 1.196
     - 1.026
     - 1.126
     - 1.099
     - 1.094
     - 1.124
   * - vpd drop at 255 uA (V)
     - at most 0.3
     - 0.270
     - 0.268
     - 0.215
     - 0.207
     - 0.216
     - 0.281
     - 0.268
   * - bias ready after release (us)
     - at most 0.5
     - 0.14
     - 0.14
     - 0.13
     - 0.14
     - 0.14
     - 0.13
     - 0.14

The offset loop's low corner misses at ff_rc_high_cold at 60 dBohm with 30 uA, 259.4 kHz against at most 200 kHz, and the 66 dBohm step reads 193.5 kHz there. Every other binding row holds at every crossing. The noise at ss_rc_low_hot, 39.96 nA against 40 nA, and the low corner at ff_rc_high, 191.4 kHz, are the narrowest margins. The stretch row for the gain steps misses at six of the seven crossings, as it does at the sign-off corners, because the resistor corners alone move the absolute transimpedance by about 1.2 dB (failure note "Gain steps off nominal at the resistor corners").

The whole-receiver benches (wake, link, power-down current, ambient step, wake into light) were not run at these crossings.
