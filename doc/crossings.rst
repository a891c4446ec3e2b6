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

Run X5 is `make crossings` on 2026-12-24 with the design of run S7, at the seven crossings above. The psrr, psrr_3sigma, offset_residual and offset_integrator rows are over 8 mismatch samples, the others at the nominal point. A range covers the gain steps, ambient light levels and samples that the row asks.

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
     - 144.6 to 163.9
     - 145.0 to 165.3
     - 101.3 to 111.5
     - 156.5 to 178.9
     - 126.5 to 137.4
     - 94.0 to 102.3
     - 117.0 to 122.2
   * - peaking (dB)
     - under 1.5
     - 0.20 to 0.69
     - 0.20 to 0.66
     - 0.20 to 0.92
     - 0.20 to 0.93
     - 0.19 to 0.87
     - 0.17 to 0.66
     - 0.22 to 0.65
   * - offset loop low corner (kHz)
     - at most 200
     - 61.0 to 147.9
     - 64.8 to 161.2
     - 44.5 to 118.1
     - 63.2 to 127.9
     - 46.8 to 122.1
     - 46.4 to 153.6
     - 62.2 to 164.7
   * - gain step error (dB, stretch)
     - within 1
     - 1.37 to 2.13
     - 1.20 to 1.87
     - 1.49 to 2.45
     - 0.44 to 1.12
     - 0.86 to 1.17
     - 0.15 to 1.05
     - 0.53 to 0.81
   * - noise (nA)
     - at most 40
     - 32.31
     - 32.34
     - 39.25
     - 33.53
     - 39.98
     - 37.77
     - 31.38
   * - supply rejection (dB)
     - at least 30
     - 37.7 to 42.8
     - 39.1 to 42.9
     - 42.9 to 51.0
     - 41.1 to 46.4
     - 41.2 to 50.0
     - 41.2 to 45.7
     - 41.9 to 45.8
   * - supply rejection, mean minus 3 sigma (dB)
     - at least 30
     - 34.0
     - 36.1
     - 38.4
     - 36.6
     - 35.3
     - 38.8
     - 39.0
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
     - 38.8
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
     - 82.8
     - 82.7
     - 83.6
     - 83.0
     - 83.9
     - 81.9
     - 82.4
   * - offset left at the slicer (mV)
     - within 4
     - -0.47 to 2.57
     - -0.46 to 2.47
     - -0.55 to 3.64
     - -0.65 to 3.16
     - -0.76 to 3.88
     - -0.36 to 2.87
     - -0.42 to 2.34
   * - offset integrator (V)
     - 0.3 to 1.5
     - 0.64 to 1.39
     - 0.65 to 1.40
     - 0.55 to 1.22
     - 0.63 to 1.30
     - 0.58 to 1.26
     - 0.56 to 1.27
     - 0.62 to 1.36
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
     - 0.13
   * - offset amplifier tail reference up after release (us)
     - at most 1
     - 0.66
     - 0.61
     - 0.42
     - 0.57
     - 0.50
     - 0.46
     - 0.52


Every binding row holds at every crossing. The narrowest margins are at ss_rc_low_hot, where the noise reads 39.98 nA against 40 nA and one of the 8 samples leaves 3.88 mV at the slicer against 4 mV. The offset loop's low corner is highest at ff_rc_high_cold, 164.7 kHz at 60 dBohm with 30 uA against at most 200 kHz, because the high-current sink starts earlier at high passives (failure note "Offset loop low corner with fast transistors and high passives at 0 C"). The stretch row for the gain steps misses at six of the seven crossings, as it does at the sign-off corners, because the resistor corners alone move the absolute transimpedance by about 1.2 dB (failure note "Gain steps off nominal at the resistor corners").

The whole-receiver benches (wake, link, power-down current, ambient step, wake into light) were not run at these crossings.
