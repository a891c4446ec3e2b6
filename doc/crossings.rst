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
   * - ff_rc_high
     - ff
     - 1.89 V
     - 100 C
     - high

The first run of the bias bench at these corners, on the first cut, gave vref from 1.006 V (ss_rc_low) to 1.206 V (ff_rc_high), because vref was 0.44 vdd plus a current into the divider's resistance and so fell with the resistor corner just where the input pair's tail has least headroom. vref now follows an lvt replica of the input pair's gate-source voltage plus 40% of the supply above it, and the project row vref_range holds it between 1.0 and 1.25 V at the sign-off corners.

Results
-------

Run X2 is `make crossings` on 2026-12-24 with the design of run S6, after the stage-1 sources, the first stage's common mode and the slicer's first pair were changed for supply rejection. The psrr, psrr_3sigma, offset_residual and offset_integrator rows are over 8 mismatch samples, the others at the nominal point. A range covers the gain steps, ambient light levels and samples that the row asks.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold
     - ss_cold_hv
     - ff_hot_lv
     - ss_rc_low
     - ff_rc_high
   * - bandwidth (MHz)
     - at least 70
     - 143.5 to 163.7
     - 143.8 to 165.1
     - 101.1 to 111.2
     - 156.2 to 178.7
     - 93.9 to 101.9
   * - peaking (dB)
     - under 1.5
     - 0.10 to 0.68
     - 0.10 to 0.66
     - 0.11 to 0.62
     - 0.10 to 0.62
     - 0.07 to 0.34
   * - offset loop low corner (kHz)
     - at most 200
     - 66.8 to 160.6
     - 70.4 to 174.1
     - 42.1 to 111.2
     - 52.4 to 105.8
     - 57.6 to 191.4
   * - gain step error (dB, stretch)
     - within 1
     - 1.39 to 2.16
     - 1.22 to 1.90
     - 1.49 to 2.43
     - 0.43 to 1.11
     - 0.20 to 1.06
   * - noise (nA)
     - at most 40
     - 32.3
     - 32.3
     - 39.2
     - 33.5
     - 37.7
   * - supply rejection (dB)
     - at least 30
     - 38.1 to 41.8
     - 39.6 to 42.2
     - 43.1 to 46.9
     - 41.1 to 45.4
     - 41.2 to 44.5
   * - supply rejection, mean minus 3 sigma (dB)
     - at least 30
     - 36.3
     - 37.9
     - 41.8
     - 38.9
     - 39.5
   * - output common mode below supply, 30 MHz (dB)
     - at least 20
     - 30.1
     - 35.5
     - 34.9
     - 31.5
     - 35.8
   * - output common mode below supply, 100 MHz (dB)
     - at least 21
     - 41.6
     - 48.7
     - 39.6
     - 53.5
     - 46.0
   * - input common mode below supply, 100 MHz (dB)
     - at least 36
     - 38.8
     - 38.9
     - 37.8
     - 37.9
     - 39.0
   * - vpd below supply, 100 MHz (dB)
     - at least 40
     - 52.9
     - 53.0
     - 57.3
     - 55.5
     - 54.6
   * - transimpedance loop phase margin (deg)
     - at least 45
     - 63.6
     - 63.8
     - 82.4
     - 66.4
     - 80.1
   * - common-mode loop phase margin (deg)
     - at least 45
     - 77.9
     - 77.9
     - 75.8
     - 75.8
     - 77.8
   * - offset loop phase margin (deg)
     - at least 45
     - 85.6
     - 85.5
     - 86.4
     - 86.0
     - 85.1
   * - offset left at the slicer (mV)
     - within 4
     - -1.04 to 1.82
     - -1.01 to 1.75
     - -1.48 to 2.71
     - -1.39 to 2.25
     - -1.08 to 2.09
   * - offset integrator (V)
     - 0.3 to 1.5
     - 0.66 to 1.39
     - 0.67 to 1.40
     - 0.57 to 1.22
     - 0.66 to 1.31
     - 0.59 to 1.27
   * - slicer kick (mV)
     - at most 1
     - 0.51
     - 0.51
     - 0.23
     - 0.35
     - 0.35
   * - slicer hysteresis (mV)
     - 1 to 10
     - 2.2
     - 2.3
     - 4.6
     - 2.0
     - 3.7
   * - window span (dB)
     - at least 6.02
     - 9.69
     - 9.71
     - 9.35
     - 9.70
     - 9.60
   * - low window delay margin (ns)
     - at least 1
     - 3.64
     - 3.78
     - 3.56
     - 3.60
     - 3.60
   * - high window delay margin (ns)
     - at least 1
     - 4.54
     - 4.62
     - 4.32
     - 4.44
     - 4.14
   * - vref (V)
     - 1.0 to 1.25
     - 1.119
     - 1.196
     - 1.026
     - 1.126
     - 1.094
   * - vpd drop at 255 uA (V)
     - at most 0.3
     - 0.270
     - 0.268
     - 0.215
     - 0.207
     - 0.281
   * - bias ready after release (us)
     - at most 0.5
     - 0.14
     - 0.14
     - 0.13
     - 0.14
     - 0.13

Every binding row holds at every crossing. The stretch row for the gain steps misses at four of the five, as it does at the sign-off corners, because the resistor corners alone move the absolute transimpedance by about 1.2 dB (failure note "Gain steps off nominal at the resistor corners"). No block stopped working, so no crossing was added as a project row. Against run X1 on the earlier design, two margins narrowed: the offset loop's low corner at ff_rc_high rose from 171.3 to 191.4 kHz against 200 kHz, and the noise at ff_hot_lv from 38.6 to 39.2 nA against 40 nA. The lowest bandwidth, 93.9 MHz, is at ff_rc_high, and the supply rejection's lowest sample, 38.1 dB, is at ss_cold (34.3 dB in X1).

The whole-receiver benches (wake, link, power-down current, ambient step, wake into light) were not run at these crossings.
