# BOTAR

BOTAR is a power-gated differential infrared receiver front end for SKY130. It takes the current of a photodiode, amplifies it in a two-stage fully differential transimpedance amplifier (TIA) whose gain steps through 60, 66, 72 and 78 dBohm, and delivers the differential signal and a sliced CMOS data bit for a 100 Mb/s optical link. An offset loop removes up to 30 uA of ambient light at the input, two window comparators and a small counter set the gain, and one pin powers every branch down. It runs from a 1.71 to 1.89 V rail shared with switching logic, from 0 to 100 C.

```
 iref, pd --> bias --> currents to every block, vref, ready, vpd (photodiode cathode)
                                         +--------------------+
  photodiode --> in --+--> tia --outp/outn--+--> slicer --> data
                      |    Rf, Ri   ^       |     | s1p/s1n
           sink <-----+             |       +--> window x2 --> hi, lo
             ^                     cmfb               |
             |                                        v
            aoc <-- s1p/s1n, fast <---------- gain_ctrl (clk, rstn, ready)
                                                      | gain code
                                               Rf/Ri switches, aoc tail
```

The TIA switches its feedback resistor Rf and its second-stage load Ri together in a fixed ratio, so the loop's unity-gain frequency and the bandwidth stay nearly constant across the four gain steps. This is the technique of "A Design of High Speed Infrared Optical Data Link IC" (Lim, Jo, Chai and Lyu, section II.1, the transimpedance amplifier); the offset loop and the comparator-driven counter follow section II.2 of the same paper, and the choice of a transimpedance rather than a high-impedance front end follows "Preamplifier Design for IR Receiver IC" (Hong et al., section 2.2).

## Blocks

| block | file | function |
|---|---|---|
| tia | spice/tia.sp, layout/tia.tcl | lvt NMOS input pair with PMOS current sources and resistor loads to a vss-referenced common mode, degenerated second stage whose tails carry the common-mode control, PMOS loads biased from a replica on vdd, floating Ri strings with their centre tap as common-mode sense, tapped Rf strings switched at the input end, input dummy; drawn in Magic |
| cmfb | spice/cmfb.sp | symmetrical OTA that holds the Ri centre tap at vref through the second-stage tails |
| aoc | spice/aoc.sp | weak-inversion OTA on the slicer's first stage, integrator on MIM, low-noise and high-current sinks, a degenerated pedestal on the dummy input that steps with the gain (4 to 30 uA) |
| slicer | spice/slicer.sp | cascoded first stage, two resistor-loaded stages with about 3 mV of hysteresis referred to the input, differential-to-CMOS stage, kit buffer |
| window | spice/window.sp | window comparator, threshold set by a current through res_high_po (two instances, 250 and 80 mV) |
| bias | spice/bias.sp | mirrors of the 20 uA reference, vref from an lvt replica of the input pair and a supply divider, vpd switch and two-section filter, ready |
| gain_ctrl | rtl/gain_ctrl.sv | clock gate, reset synchroniser, sticky flags, up/down counter, acquisition and freeze sequencing |

spice/botar_core.sp wires the leaves with the three loop-break pairs brought out and carries the estimated wire loads of the nets between blocks, spice/botar_analog.sp closes the loops, and spice/botar.sp adds the logic through ngspice's d_cosim with Icarus (spice/botar_gates.sp uses the routed kit-cell netlist instead, for supply current). The logic outputs reach the switch gates through kit hd buffers (spice/gain_drivers.sp).

The gain_ctrl logic goes through the stock OpenROAD flow on sky130_fd_sc_hd (flow/run.sh). Its SDC clocks clk at 25 MHz and gives hi and lo, which clock the sticky window flags, clocks of their own whose crossings with clk are bounded by set_max_delay. The flow repairs and times the slow (ss, -40 C, 1.6 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate. The clock tree starts at the clock gate's output and the raw clock net is kept out of the tree and of repair, because a buffer there would switch in power-down. The script fails if any cell but the clock gate sits on the raw clock, prints the routing and antenna violations and the worst setup and hold slack at each corner, and fails if spice/gain_ctrl_gates.sp is not the netlist of the routed layout. `make logic-gates` reruns the flow and rewrites that file, which holds the kit cells in their own pin order and each net's wire capacitance from the flow's extraction.

The behavioural model in model/ reads like its equations, one module a quantity: the closed loop of the TIA (transimpedance.py), input-referred noise (noise.py), supply coupling (supply.py), the offset loop's settling (offset.py), the terms of the slicer's decision (decision.py) and the sensitivity that follows from them (sensitivity.py). The model bench (`python3 -m model.bench`, a command bench of signoff/botar.toml) fits its parameters at each corner to short block runs of the same netlist in model/decks/, and holds its bandwidth at 78 dBohm against the transistors' closed loop on that netlist. In CI it fits the 78 dBohm step, which its rows hold, and `make model-run` fits all four.

The sensitivity is [(H + 2 |V_trip|) / Zt + 2 Q sqrt(i_n^2 + i_s^2)] / (1 - 2 |r| - c) at a bit error rate of 1e-9 (Q = 5.998). A bit must clear half the slicer's hysteresis H and its trip centre V_trip on outp minus outn, both from the trip bench's deck (benches/trip.sp) over 8 mismatch samples, of which the worst is taken. i_n is the circuit's noise at the output of the slicer's second stage, where the hysteresis acts, integrated to 10 GHz, i_s the shot noise of the 30 uA ambient through the same response, r the residual of the light's average at the link's first counted bit, from a burst of the link's PRBS7 at the figure's own amplitude, and c the share of the eye that the closed loop's response closes on PRBS7. The threshold bench (`python3 -m model.threshold`) sets the noise to zero, predicts the amplitude at which the noiseless link starts to make errors at tt and runs the link bench's deck at 0.8 and 1.2 times it; `make threshold-search RUN=...` finds the first error-free amplitude by bisection, recorded in Noiseless error onset of the link, under doc/, from run T1.

The sweeps are make targets (`make model-run CORNER=tt`, then `make model-sweeps RUN=...`), recorded in Model sweeps, under doc/, from run M2: `signoff sim` of the model bench alone at the five corners with `--samples 0 --out build/model` and all four steps on 2026-12-23.

The datasheet, doc/datasheet.rst, gives the pins, operating conditions, the electrical characteristics over the corners and the main curves; `make datasheet RUN=... MODEL_RUN_NAME=...` regenerates its table and figures (scripts/datasheet.py) from the last `make check`, with the four-step transimpedance figure from the last `make model-run` folder.

The tia leaf is drawn by layout/tia.tcl in batch Magic from the kit's device generators (`make layout`, picture doc/tia_layout.png by `make plot`). The input pair is a common-centroid, interdigitated array with end dummies and a guard ring, the two halves of every differential device are mirrored about one axis, and the Rf and Ri strings of the two sides are interleaved units with dummies at the row ends. The switch wells sit on vpd. Every receiver bench simulates the leaf's C-only extraction.

| drawn tia | value (run S2) |
|---|---|
| area | 19,695 um2 (76.5 x 257 um) |
| wiring capacitance, all nets | 1,715 fF |
| inp, inn | 44.9, 50.2 fF |
| outp, outn | 39.2, 39.8 fF |
| d1p, d1n | 85.1, 88.5 fF |

## Ports

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | in | 20 uA sunk into the macro |
| pd | in | power-down, active high; also restarts the gain control at 78 dBohm |
| rstn | in | logic reset, active low |
| clk | in | 25 MHz |
| in | in | photodiode anode |
| vpd | out | filtered photodiode cathode bias, low in power-down |
| outp, outn | out | TIA differential output |
| data | out | sliced data |
| gain1, gain0 | out | gain code, 0 = 60 dBohm, 3 = 78 dBohm |

## Results

Run S4 is .ci/run, which calls `make check`, on a clean clone with an empty HOME on 2026-12-23 on 8 cores: `signoff run signoff/botar.toml` and `signoff run signoff/tia.toml` over the five corners of the limits files (tt, ss_hot, ss_cold, ff_hot, ff_cold) and 8 mismatch samples where a row asks. The tia leaf is simulated from its C-only extraction, and the other leaves from their schematics with estimated wire loads. The schematic figures are from `signoff sim` runs of the same benches on the final tia schematic during design, with the first-cut offset loop and slicer, and are given only where the extraction moved a row by more than a few per cent. S4 ended SIGNOFF PASS for the receiver and for the tia leaf. The datasheet, doc/datasheet.rst, gives every row with its minimum, typical and maximum from S4.

| row | limit | tt (S4) | worst corner (S4) | schematic worst | status |
|---|---|---|---|---|---|
| bandwidth, every step, 0 and 30 uA | at least 70 MHz | 129 to 144 MHz | 99.6 MHz (ff_hot, 72 dBohm) | 87 MHz (ff_hot, 78 dBohm) | met |
| tia_bandwidth, extracted leaf alone | at least 70 MHz | 129 to 144 MHz | 99.6 MHz (ff_hot, 72 dBohm) | | met |
| peaking | under 1.5 dB | 0.11 to 0.48 dB | 0.65 dB (ff_cold, 78 dBohm) | 0.31 dB | met |
| offset loop low corner | at most 200 kHz | 62 to 150 kHz | 161 kHz (ss_cold, 60 dBohm, 30 uA) | | met |
| gain step error (stretch) | within 1 dB | 0.01 to 0.17 dB | 2.61 dB (ff_hot, 60 dBohm) | 2.70 dB | missed, stretch |
| noise, 78 dBohm, 30 uA, the circuit alone | at most 40 nA | 33.5 nA | 38.8 nA (ff_hot) | 37.2 nA | met |
| supply rejection, 8 samples | at least 30 dB | 41.0 to 53.1 dB | 30.9 dB (ss_hot, 30 uA) | | met |
| output common mode below the supply, 30 and 100 MHz | at least 20 and 21 dB | 35.2 and 44.6 dB | 30.8 dB (ss_cold) and 36.8 dB (ff_hot) | | met |
| input common mode below the supply, 100 MHz | at least 36 dB | 38.5 dB | 38.0 dB (ff_hot) | | met |
| vpd below the supply, 100 MHz | at least 40 dB | 54.7 dB | 52.9 dB (ss_cold) | | met |
| wake-up, 0 and 30 uA | at most 5 us | 1.39 and 1.50 us | 1.82 us (ss_cold, 30 uA) | | met |
| wake-up, 8 samples | at most 5 us | 1.45 to 1.54 us | | | met |
| wake-up, rstn 1 us after pd | at most 5 us | 1.38 and 1.50 us | 1.82 us (ss_cold) | | met |
| data edges in the dark, 5 to 7 us after the release, 0 and 30 uA | 0 | 0 | 0 at every corner | | met |
| power-down current, ff_hot, routed logic | at most 2 uA | | 0.77 uA | | met |
| active power, tt | at most 14 mW | 7.05 (5 uA) and 7.45 mW (450 uA) | | | met |
| bit errors, 127 bits, 5 and 450 uA | 0 | 0 and 0 | 0 at every corner | | met |
| bits checked | at least 127 | 127 | 127 | | met |
| gain settling | at most 2 us | 0 and 0.98 us | 0.98 us (ss_cold) | | met |
| window span | at least 6.02 dB | 9.67 dB | 9.42 dB (ff_hot) | | met |
| window span, 8 samples | at least 6.02 dB | 8.42 to 10.7 dB | | | met |
| window delay margin, low and high | at least 1 ns | 3.66 and 4.50 ns | 3.22 ns (ss_hot, low) | | met |
| window delay margin, 8 samples | at least 1 ns | 3.52 to 3.78 ns | | | met |
| slicer kick on outp minus outn | at most 1 mV | 0.10 mV | 0.14 mV (ss_cold) | | met |
| slicer hysteresis | 1 to 10 mV | 2.98 mV | 2.19 (ss_cold) to 5.21 mV (ff_hot) | | met |
| trip centre against the loop-nulled point, 8 samples | no limit yet | -4.61 to 1.79 mV | -6.04 mV (ff_hot) | | printed |
| offset left at the slicer, 8 samples | within 4 mV | -0.81 to 2.37 mV | 3.27 mV (ff_hot, 78 dBohm, 30 uA) | | met |
| offset integrator, 8 samples | 0.3 to 1.5 V | 0.61 to 1.36 V | 0.55 to 1.42 V | | met |
| vref | 1.0 to 1.25 V | 1.12 V | 1.09 (ss_hot) to 1.13 V (ff_cold) | | met |
| vpd drop at 255 uA | at most 0.3 V | 0.24 V | 0.28 V (ss_hot) | | met |
| ready after power-down release | at most 0.5 us | 0.14 us | 0.14 us | | met |
| transimpedance loop phase margin | at least 45 deg | 72.8 to 121 deg | 65.4 deg (ss_cold, 78 dBohm) | | met |
| common-mode loop phase margin | at least 45 deg | 77.1 to 80.0 deg | 75.7 deg (ff_hot, 60 dBohm) | | met |
| offset loop phase margin | at least 45 deg | 85.9 to 89.8 deg | 85.6 deg (ss_cold) | | met |
| logic bench failures | 0 | 0 | | | met |
| outputs unknown after reset | 0 | 0 | | | met |
| drc, lvs, pex of the tia leaf | zero errors, match | | | | met |
| model bandwidth at 78 dBohm | at least 70 MHz | 144 MHz | 105 MHz (ff_hot) | | met, model |
| model bandwidth against the transistors | within 10% | 0.35% | 3.9% (ff_cold) | | met, model |
| model sensitivity at a bit error rate of 1e-9 (stretch) | under 1 uA pp | 4.06 uA | 8.14 uA (ff_hot) | | missed, stretch, model |
| link errors at 1.2 times the model's noiseless onset, tt | 0 | 0 (onset 0.819 uA pp) | | | met, model against transistors |
| link errors at 0.8 times the model's noiseless onset, tt | at least 1 | 44 | | | met, model against transistors |
| bits checked in each threshold run | at least 127 | 127 | | | met |
| routing and antenna violations of the logic | 0 | 0 and 0 | | | met, routed |
| worst setup and hold slack, slow corner | at least 0 | 3.91 and 0.156 ns | | | met, routed |
| worst setup and hold slack, fast corner | at least 0 | 4.70 and 0.113 ns | | | met, routed |

The noise row is the circuit's own noise, as the specification defines it. The shot noise of the 30 uA ambient, through the same transimpedance from 1 kHz to 100 MHz, is 28.0 to 30.9 nA over the corners (model run M2), and adds to it in power.

The sensitivity counts every term that a bit must clear, each measured on the transistors at that corner by the model bench (S4, equal to M2):

| corner | hysteresis H | worst trip centre | Zt | threshold | noise at the decision, circuit and shot | noise term | residual r | closure c | sensitivity |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.52 mV | -4.61 mV | 7.93 kohm | 1.48 uA | 82.0 and 38.7 nA | 1.09 uA | 16.3% | 4.2% | 4.06 uA pp |
| ss_hot | 2.97 mV | -5.22 mV | 9.57 kohm | 1.40 uA | 75.5 and 34.7 nA | 1.00 uA | 23.9% | 5.3% | 5.11 uA pp |
| ss_cold | 1.74 mV | -4.09 mV | 9.50 kohm | 1.04 uA | 69.7 and 41.1 nA | 0.97 uA | 20.2% | 6.6% | 3.80 uA pp |
| ff_hot | 4.55 mV | -6.04 mV | 6.55 kohm | 2.54 uA | 106 and 33.8 nA | 1.34 uA | 22.4% | 7.5% | 8.14 uA pp |
| ff_cold | 2.61 mV | -4.33 mV | 6.45 kohm | 1.75 uA | 92.2 and 38.2 nA | 1.20 uA | 12.9% | 9.9% | 4.58 uA pp |

The stretch goal of 1 uA pp is missed at every corner. The threshold, the noise beyond 100 MHz and the residual of the light's average each take about a third, and the failure note "Sensitivity against its threshold" gives the budget that the threshold circuit must meet. With its noise at zero and the nominal terms, the model predicts the noiseless onset at tt and 30 uA as 0.819 uA pp (threshold bench, S4), and the search of run T1 puts the first error-free amplitude between 0.835 and 0.872 uA pp at 30 uA and between 0.911 and 0.951 uA pp in the dark (Noiseless error onset of the link, under doc/).

In the link bench the logic reset is released at 0.1 us and the light starts at 3 us, after the 64-clock acquisition. At tt the eye at the sampling point is 8.5 ns wide out of 10 ns at 5 uA and 5.5 ns at 450 uA (S4).

The corner crossings (slow and cold at both supplies, fast and hot at the low supply, passives against transistors) are recorded in Corner crossings, under doc/; every binding row holds there.

### CPU time

S4 took 36 minutes on 8 cores from the clone to the last verdict: 21 minutes for the receiver's rows, 11 for its faults, and the rest for the tests, the layout, the flow and the tia leaf. The figures below are the durations of each bench's runs in S4, one thread a run with all 8 cores busy, so they bound its CPU time from above (128 CPU minutes in all).

| bench | runs | minutes | longest run |
|---|---|---|---|
| link | 10 | 29.9 | 213 s |
| wake | 28 | 28.1 | 85 s |
| model | 5 | 20.7 | 275 s |
| offset | 96 | 6.5 | 10 s |
| loop | 40 | 6.5 | 16 s |
| psrr | 90 | 5.5 | 7 s |
| threshold | 1 | 5.2 | 314 s |
| kick | 5 | 5.2 | 65 s |
| window_delay | 13 | 5.0 | 25 s |
| trip | 24 | 4.6 | 14 s |
| pd | 1 | 3.0 | 182 s |
| ac | 40 | 2.5 | 5 s |
| hysteresis | 5 | 2.3 | 31 s |
| flow | 1 | 1.5 | 93 s |
| window | 13 | 1.2 | 6 s |
| noise | 5 | 0.4 | 6 s |
| bias | 5 | 0.2 | 3 s |
| logic | 1 | 0.0 | 3 s |

The faults rerun their rows at every corner on two cores each (632 s for the receiver, most of it the model bench at five corners under the bias fault, 5 s for the tia leaf), and drc, lvs and pex of the leaf take about 13 s. Against S3 the wake runs end at 8 us in place of 12 us, the window-delay ramp at its last peak with its bit runs on a 20 ps step, and the model bench fits the 78 dBohm step alone and traces the sink's range in slow mode only, while the trip and threshold benches and the model's decision terms are new. One run of the hysteresis bench at tt took 18 s alone and 19 to 21 s with eight copies running at once on this machine, against 70 s in S3, so S3's durations are not this machine's own under full load; their cause was not found.

Rows not yet met and parts not yet built are listed in signoff/pending, which CI prints: the two stretch rows (sensitivity and gain step error), the trip centre's limit, and the findings of the last review that later work answers.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the build machine; it is a required tool. Two configurations are run: signoff/botar.toml holds every row of the receiver, and signoff/tia.toml holds the drawn leaf to DRC in KLayout and Magic, LVS in netgen and its own bandwidth row. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Use

    make link        # the whole receiver on PRBS7 at the typical corner
    make check       # the tests and the whole sign-off run

`make ac CORNER=ss_cold` and the like run one bench at one corner, `make threshold-search RUN=...` searches the link's noiseless error onset at tt, `make layout` draws the tia leaf, `make crossings` runs the corner crossings, the logic benches run with `make logic`, and `make logic-gates` reruns the flow. ngspice, Icarus Verilog, Yosys, OpenROAD with its flow scripts under FLOW_HOME, Magic, netgen, KLayout, Python 3 with NumPy, SciPy and Matplotlib and the SKY130 kit under PDK_ROOT are needed; .ci/run installs the Debian and Python packages and calls `make check`.
