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
| aoc | spice/aoc.sp | weak-inversion OTA on the slicer's first stage, its tail from a reference of n kT/q ln(8) across res_high_po with its own start-up, integrator on MIM, low-noise and high-current sinks, a degenerated pedestal on the dummy input that steps with the gain (4 to 30 uA) |
| slicer | spice/slicer.sp | cascoded first stage, two resistor-loaded stages with about 3 mV of hysteresis referred to the input, differential-to-CMOS stage, kit buffer |
| window | spice/window.sp | window comparator, threshold set by a current through res_high_po (two instances, 250 and 80 mV) |
| bias | spice/bias.sp | mirrors of the 20 uA reference, vref from an lvt replica of the input pair and a supply divider, vpd switch and two-section filter, ready |
| gain_ctrl | rtl/gain_ctrl.sv | clock gate, reset synchroniser, sticky flags, up/down counter, acquisition and freeze sequencing, a high flag that may end the acquisition with a step down from its clock 28 |

spice/botar_core.sp wires the leaves with the three loop-break pairs brought out and carries the estimated wire loads of the nets between blocks, spice/botar_analog.sp closes the loops, and spice/botar.sp adds the logic through ngspice's d_cosim with Icarus (spice/botar_gates.sp uses the routed kit-cell netlist instead, for supply current). The logic outputs reach the switch gates through kit hd buffers (spice/gain_drivers.sp).

The offset loop's amplifier runs in weak inversion with its tail from a reference of n kT/q ln(8) across res_high_po, so its transconductance is flat in temperature and inverse to the resistor corner. The transimpedance, the slicer's first-stage load and the sink's degeneration carry the same corner, so the loop's low corner keeps neither (failure note "Offset loop low corner with fast transistors and high passives at 0 C"). The reference starts by itself after power-down release, within the bias bench's project row aoc_ref_startup.

After power-down release the logic holds the offset loop in its fast mode for 64 clocks from the bias block's ready flag. Light that arrives during that acquisition may step the gain down from clock 28 of it on, which the dark wake-up never reaches, because until then the ambient offset that the loop is still removing can cross the high window (failure note "Gain control woken into live light").

The gain_ctrl logic goes through the stock OpenROAD flow on sky130_fd_sc_hd (flow/run.sh). Its SDC clocks clk at 25 MHz and gives hi and lo, which clock the sticky window flags, clocks of their own whose crossings with clk are bounded by set_max_delay. The flow repairs and times the slow (ss, -40 C, 1.6 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate. The clock tree starts at the clock gate's output and the raw clock net is kept out of the tree and of repair, because a buffer there would switch in power-down. The script fails if any cell but the clock gate sits on the raw clock, prints the routing and antenna violations and the worst setup and hold slack at each corner, and fails if spice/gain_ctrl_gates.sp is not the netlist of the routed layout. `make logic-gates` reruns the flow and rewrites that file, which holds the kit cells in their own pin order and each net's wire capacitance from the flow's extraction.

The behavioural model in model/ reads like its equations, one module a quantity: the closed loop of the TIA (transimpedance.py), input-referred noise (noise.py), supply coupling (supply.py), the offset loop's settling (offset.py), the terms of the slicer's decision (decision.py) and the sensitivity that follows from them (sensitivity.py). The model bench (`python3 -m model.bench`, a command bench of signoff/botar.toml) fits its parameters at each corner to short block runs of the same netlist in model/decks/, and holds its bandwidth at 78 dBohm against the transistors' closed loop on that netlist. In CI it fits the 78 dBohm step, which its rows hold, and `make model-run` fits all four.

The sensitivity is [(H + 2 |V_trip|) / Zt + 2 Q sqrt(i_n^2 + i_s^2)] / (1 - 2 |r| - c) at a bit error rate of 1e-9 (Q = 5.998). A bit must clear half the slicer's hysteresis H and its trip centre V_trip on outp minus outn, both from the trip bench's deck (benches/trip.sp) over 8 mismatch samples, of which the worst is taken. i_n is the circuit's noise at the output of the slicer's second stage, where the hysteresis acts, integrated to 10 GHz, i_s the shot noise of the 30 uA ambient through the same response, r the residual of the light's average at the link's first counted bit, from a burst of the link's PRBS7 at the figure's own amplitude, and c the share of the eye that the closed loop's response closes on PRBS7. The threshold bench (`python3 -m model.threshold`) sets the noise to zero, predicts the amplitude at which the noiseless link starts to make errors at tt and runs the link bench's deck at 0.8 and 1.2 times it; `make threshold-search RUN=...` finds the first error-free amplitude by bisection, recorded in Noiseless error onset of the link, under doc/, from run T1.

The sweeps are make targets (`make model-run CORNER=tt`, then `make model-sweeps RUN=...`), recorded in Model sweeps, under doc/, from run M5: `signoff sim` of the model bench alone at tt with `--samples 0 --out build/model` and all four steps on 2026-12-24, on the design of S7.

The datasheet, doc/datasheet.rst, gives the pins, operating conditions, the electrical characteristics over the corners and the main curves; `make datasheet RUN=... MODEL_RUN_NAME=...` regenerates its table and figures (scripts/datasheet.py) from the last `make check`, with the four-step transimpedance figure from the last `make model-run` folder.

The tia leaf is drawn by layout/tia.tcl in batch Magic from the kit's device generators (`make layout`, picture doc/tia_layout.png by `make plot`). The input pair is a common-centroid, interdigitated array with end dummies and a guard ring, the two halves of every differential device are mirrored about one axis, and the Rf and Ri strings of the two sides are interleaved units with dummies at the row ends. The switch wells sit on vpd. Every receiver bench simulates the leaf's C-only extraction.

| drawn tia | value (run S6) |
|---|---|
| area | 20,613 um2 (76.5 x 269.4 um) |
| wiring capacitance, all nets | 1,907 fF |
| inp, inn | 44.9, 50.2 fF |
| outp, outn | 40.3, 41.0 fF |
| d1p, d1n | 126.9, 126.9 fF |

The compensation capacitor is split into two mirrored halves with their plates crossed, so that d1p and d1n, which carry the first stage's supply ripple, extract equal. inn's extra capacitance is to vss and vpd and comes from the dummy capacitors and Magic counting metal-4 over them.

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
| outp, outn | out | TIA differential output, for no external load: the bandwidth and peaking figures hold with only the macro's slicer and window comparators on them, and an external load raises the peaking |
| data | out | sliced data |
| gain1, gain0 | out | gain code, 0 = 60 dBohm, 3 = 78 dBohm |

## Results

Run S7 is .ci/run, which calls `make check`, on a clean clone with an empty HOME on 2026-12-24 on 8 cores: `signoff run signoff/botar.toml` and `signoff run signoff/tia.toml` over the five corners of the limits files (tt, ss_hot, ss_cold, ff_hot, ff_cold) and 8 mismatch samples where a row asks. The tia leaf is simulated from its C-only extraction, and the other leaves from their schematics with estimated wire loads. The schematic figures are from run D1, `signoff sim` of the ac, noise and psrr benches with `--schematic` at the five corners during design, on the final tia, the slicer before its first pair grew and the offset loop before its tail reference. S7 ended SIGNOFF OPEN for the receiver, whose only failures are the two ambient-step rows on the pending list, and SIGNOFF PASS for the tia leaf. The datasheet, doc/datasheet.rst, gives every row with its minimum, typical and maximum from S7.

| row | limit | tt (S7) | worst corner (S7) | schematic worst (D1) | status |
|---|---|---|---|---|---|
| bandwidth, every step, 0 and 30 uA | at least 70 MHz | 133 to 146 MHz | 103 MHz (ff_hot, 72 dBohm) | 89.5 MHz (ff_hot, 78 dBohm) | met |
| tia_bandwidth, extracted leaf alone | at least 70 MHz | 133 to 146 MHz | 103 MHz (ff_hot, 72 dBohm) | | met |
| peaking | under 1.5 dB | 0.22 to 0.79 dB | 0.98 dB (ff_cold, 78 dBohm, 30 uA) | 0.67 dB (ff_cold) | met |
| offset loop low corner | at most 200 kHz | 58 to 141 kHz | 154 kHz (ss_hot, 60 dBohm, 30 uA) | | met |
| gain step error (stretch) | within 1 dB | 0.001 to 0.18 dB | 2.60 dB (ff_hot, 60 dBohm) | | missed, stretch |
| noise, 78 dBohm, 30 uA, the circuit alone | at most 40 nA | 34.2 nA | 39.4 nA (ff_hot) | 36.7 nA (ff_hot) | met |
| supply rejection, 8 samples | at least 30 dB | 46.6 to 53.6 dB | 37.7 dB (ss_cold, dark) | 37.2 dB (ss_hot, 30 uA) | met |
| supply rejection, mean minus 3 sigma of 8 samples, ss_cold and ss_hot | at least 30 dB | | 34.0 dB (ss_cold, dark), 34.2 dB (ss_hot, 30 uA) | | met |
| output common mode below the supply, 30 and 100 MHz | at least 20 and 21 dB | 34.9 and 52.1 dB | 30.1 dB (ss_cold) and 39.1 dB (ff_hot) | | met |
| input common mode below the supply, 100 MHz | at least 36 dB | 38.7 dB | 38.1 dB (ff_hot) | | met |
| vpd below the supply, 100 MHz | at least 40 dB | 54.7 dB | 52.9 dB (ss_cold) | | met |
| wake-up, 0 and 30 uA | at most 5 us | 1.39 and 1.53 us | 1.85 us (ss_cold, 30 uA) | | met |
| wake-up, 8 samples | at most 5 us | 1.48 to 1.55 us | | | met |
| wake-up, rstn 1 us after pd | at most 5 us | 1.39 and 1.53 us | 1.85 us (ss_cold) | | met |
| gain steps in the dark wake-up, 0 and 30 uA, rstn late, 8 samples | 0 | 0 | 0 at every corner | | met |
| data edges in the dark, 5 to 7 us after the release, 0 and 30 uA | 0 | 0 | 0 at every corner | | met |
| power-down current, ff_hot, routed logic | at most 2 uA | | 0.77 uA | | met |
| active power, tt | at most 14 mW | 7.19 (5 uA) and 7.61 mW (450 uA) | | | met |
| bit errors, 127 bits, 5 and 450 uA | 0 | 0 and 0 | 0 at every corner | | met |
| bits checked | at least 127 | 127 | 127 | | met |
| gain settling | at most 2 us | 0 and 0.98 us | 0.98 us at every corner | | met |
| woken into light: gain settling from the light, 5 and 450 uA | at most 2 us | 0 and 1.80 us | 1.92 us (ss_cold, 450 uA) | | met |
| woken into light: gain settling from the release | printed | 0 and 2.30 us | 2.42 us (ss_cold, 450 uA) | | printed |
| woken into light: bit errors and bits checked | 0, at least 127 | 0, 127 | 0, 127 at every corner | | met |
| ambient step: recovery to the last bit error | at most 5 us | 1.01 us | no recovery within the run at ff_hot; 3.87 us at ss_cold | | missed at ff_hot, pending |
| ambient step: error-free bits after the last error | at least 127 | 539 | 1 (ff_hot) | | missed at ff_hot, pending |
| ambient step: bits lost | printed | 50 | 317 (ff_hot) | | printed |
| ambient step: bit errors before the step, bits compared | 0, at least 50 | 0, 50 | 0, 50 at every corner | | met |
| window span | at least 6.02 dB | 9.67 dB | 9.42 dB (ff_hot) | | met |
| window span, 8 samples | at least 6.02 dB | 8.42 to 10.7 dB | | | met |
| window delay margin, low and high | at least 1 ns | 3.66 and 4.50 ns | 3.22 ns (ss_hot, low) | | met |
| window delay margin, 8 samples | at least 1 ns | 3.52 to 3.78 ns | | | met |
| slicer kick on outp minus outn | at most 1 mV | 0.37 mV | 0.51 mV (ss_cold) | | met |
| slicer hysteresis | 1 to 10 mV | 2.93 mV | 2.22 (ss_cold) to 4.73 mV (ff_hot) | | met |
| trip centre against the loop-nulled point, 8 samples | no limit yet | -3.09 to 3.57 mV | -4.24 mV (ff_hot) | | printed |
| offset left at the slicer, 8 samples | within 4 mV | -0.54 to 2.84 mV | 3.51 mV (ff_hot, 78 dBohm, 30 uA) | | met |
| offset integrator, 8 samples | 0.3 to 1.5 V | 0.61 to 1.33 V | 0.55 to 1.39 V | | met |
| vref | 1.0 to 1.25 V | 1.12 V | 1.09 (ss_hot) to 1.13 V (ff_cold) | | met |
| vpd drop at 255 uA | at most 0.3 V | 0.24 V | 0.28 V (ss_hot) | | met |
| ready after power-down release | at most 0.5 us | 0.14 us | 0.14 us | | met |
| offset amplifier's tail reference up after power-down release | at most 1 us | 0.52 us | 0.66 us (ss_cold) | | met |
| transimpedance loop phase margin | at least 45 deg | 70.9 to 120 deg | 63.6 deg (ss_cold, 78 dBohm) | | met |
| common-mode loop phase margin | at least 45 deg | 77.0 to 79.9 deg | 75.6 deg (ff_hot, 60 dBohm) | | met |
| offset loop phase margin | at least 45 deg | 83.0 to 89.0 deg | 82.7 deg (ff_cold) | | met |
| logic bench failures | 0 | 0 | | | met |
| outputs unknown after reset | 0 | 0 | | | met |
| drc, lvs, pex of the tia leaf | zero errors, match | | | | met |
| model bandwidth at 78 dBohm | at least 70 MHz | 148 MHz | 110 MHz (ff_hot) | | met, model |
| model bandwidth against the transistors | within 10% | 1.19% | 4.0% (ff_cold) | | met, model |
| model sensitivity at a bit error rate of 1e-9 (stretch) | under 1 uA pp | 3.83 uA | 5.57 uA (ff_hot) | | missed, stretch, model |
| link errors at 1.2 times the model's noiseless onset, tt | 0 | 0 (onset 0.770 uA pp) | | | met, model against transistors |
| link errors at 0.8 times the model's noiseless onset, tt | at least 1 | 44 | | | met, model against transistors |
| bits checked in each threshold run | at least 127 | 127 | | | met |
| routing and antenna violations of the logic | 0 | 0 and 0 | | | met, routed |
| worst setup and hold slack, slow corner | at least 0 | 3.92 and 0.156 ns | | | met, routed |
| worst setup and hold slack, fast corner | at least 0 | 4.71 and 0.111 ns | | | met, routed |

The noise row is the circuit's own noise, as the specification defines it. The shot noise of the 30 uA ambient, through the same transimpedance from 1 kHz to 100 MHz, is 28.0 to 30.9 nA over the corners (model run M3, on the design before S6), and adds to it in power. The noise margin at ff_hot is 0.6 nA. The row read 38.8 nA there in S4, before the changes of S6 to the tia and the slicer; which of them adds the 0.6 nA was not measured.

### Supply rejection over mismatch

`make psrr-stat` runs the psrr bench at ss_cold and ss_hot, where the rejection is lowest, with 40 mismatch samples each and 30 uA ambient, and prints each sample's worst rejection from 1 to 100 MHz with its frequency (scripts/psrr_stat.py, sample sigma). Run P2 is that target on 2026-12-24 on the extracted tia of S6's design. Before the change, the same 40 samples at ss_hot gave a worst of 30.55 dB, a mean of 39.45 dB and a sigma of 4.41 dB, so 26.2 dB at mean minus 3 sigma.

| corner | samples | worst | mean | sigma | mean minus 3 sigma |
|---|---|---|---|---|---|
| ss_cold | 40 | 36.98 dB | 41.26 dB | 2.28 dB | 34.41 dB |
| ss_hot | 40 | 36.57 dB | 42.14 dB | 2.38 dB | 35.00 dB |

Most samples are worst at 100 MHz and some at 1 MHz. The row psrr_3sigma holds the same statistic over the psrr row's own 8 samples at ss_cold and ss_hot, at 0 and 30 uA. The decomposition that found the mechanism, and the attempts, are in the failure note "Supply rejection spread by mismatch".

### Ambient step and wake into light

The ambient-step bench sends 5 uA PRBS7 at 78 dBohm with the light from 3 us, as the link bench does, and steps the ambient from 0 to 30 uA in 50 ns at 5.5 us. It counts the bits lost from the step on and the time from the step to the last bit error, which must be followed by 127 error-free bits. The wake-into-light bench releases power-down at 1 us with 30 uA ambient and starts PRBS7 at 1.5 us, during the 64-clock acquisition, and counts 127 bits after the gain settles.

| corner (S7) | ambient step: bits lost | ambient step: recovery | woken into light, 450 uA: settling from the light, from the release | woken into light, 5 uA |
|---|---|---|---|---|
| tt | 50 | 1.01 us | 1.80, 2.30 us | no step, 0 errors |
| ss_hot | 165 | 3.31 us | 1.80, 2.30 us | no step, 0 errors |
| ss_cold | 192 | 3.87 us | 1.92, 2.42 us | no step, 0 errors |
| ff_hot | 317 | none within the run (6.4 us) | 1.80, 2.30 us | no step, 0 errors |
| ff_cold | 45 | 0.89 us | 1.80, 2.30 us | no step, 0 errors |

No bit was wrong before the step at any corner, and the receiver woken into light made no error in 127 bits at any corner. At ff_hot the step's peak on outp minus outn stays under the 250 mV high window, so no gain step brings the acquisition current and the offset loop slews alone at about 27 mV/us; the data has not recovered by the end of the run (failure note "Slow recovery from an ambient step"). Before the logic change the gain woken into 450 uA settled 3.24 us after the light at tt (run W0, the same bench on the earlier logic).

### Sensitivity

The sensitivity counts every term that a bit must clear, each measured on the transistors at that corner by the model bench (S7):

| corner | hysteresis H | worst trip centre | Zt | threshold | noise at the decision, circuit and shot | noise term | residual r | closure c | sensitivity |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.93 mV | 3.57 mV | 7.93 kohm | 1.27 uA | 80.5 and 39.0 nA | 1.07 uA | 17.5% | 3.8% | 3.83 uA pp |
| ss_hot | 3.24 mV | 3.59 mV | 9.66 kohm | 1.08 uA | 75.1 and 36.0 nA | 1.00 uA | 17.9% | 5.3% | 3.53 uA pp |
| ss_cold | 2.19 mV | 3.16 mV | 9.49 kohm | 0.90 uA | 68.7 and 41.3 nA | 0.96 uA | 19.5% | 5.7% | 3.35 uA pp |
| ff_hot | 4.53 mV | -4.24 mV | 6.56 kohm | 1.98 uA | 102 and 34.1 nA | 1.29 uA | 16.9% | 7.4% | 5.57 uA pp |
| ff_cold | 3.00 mV | 4.04 mV | 6.44 kohm | 1.72 uA | 89.6 and 38.2 nA | 1.17 uA | 16.3% | 8.2% | 4.88 uA pp |

The stretch goal of 1 uA pp is missed at every corner. The threshold, the noise beyond 100 MHz and the residual of the light's average each take about a third, and the failure note "Sensitivity against its threshold" gives the budget that the threshold circuit must meet. Against run S6 the figure fell from 4.39 to 3.83 uA pp at tt and from 7.59 to 5.57 uA pp at ff_hot. Most of that is the worst trip centre of the 8 samples, which the offset loop's new tail reference drew anew (the reference's devices come ahead of the slicer in the netlist), and at ff_hot also the residual r, which the faster loop there cut from 20.7 to 16.9%. With its noise at zero and the nominal terms, the model predicts the noiseless onset at tt and 30 uA as 0.770 uA pp (threshold bench, S7), and the search of run T1, on the design before the changes of S6, puts the first error-free amplitude between 0.835 and 0.872 uA pp at 30 uA and between 0.911 and 0.951 uA pp in the dark (Noiseless error onset of the link, under doc/).

In the link bench the logic reset is released at 0.1 us and the light starts at 3 us, after the 64-clock acquisition. At tt the eye at the sampling point is 8.5 ns wide out of 10 ns at 5 uA and 5.5 ns at 450 uA (S7).

The corner crossings (slow and cold at both supplies, fast and hot at the low supply, passives against transistors at 0 and 100 C) are recorded in Corner crossings, under doc/, from run X5 on the design of S7. Every binding row holds there. The narrowest margins are the noise, 39.98 nA, and the offset left at the slicer, 3.88 mV in one sample, both at slow transistors with low passives at 1.71 V and 100 C, and the offset loop's low corner reaches 164.7 kHz with fast transistors and high passives at 1.89 V and 0 C.

### CPU time

S7 took 41 minutes on 8 cores from the clone to the last verdict, with 240 CPU minutes of user time and 5 of system time (/usr/bin/time of the whole .ci/run). Of the wall time, 30 minutes went to the receiver's rows and 11 to its faults. The figures below are the durations of each bench's runs in S7, one thread a run with all 8 cores busy, so they bound its CPU time from above (216 minutes in all). The faults rerun their rows at every corner on two cores each (630 s for the receiver, most of it the model bench at five corners under the bias fault, 5 s for the tia leaf).

| bench | runs | minutes | longest run |
|---|---|---|---|
| link | 10 | 43.6 | 302 s |
| wake | 28 | 35.8 | 100 s |
| wake_light | 10 | 32.9 | 250 s |
| ambient_step | 5 | 30.3 | 402 s |
| model | 5 | 18.1 | 241 s |
| loop | 40 | 8.3 | 34 s |
| psrr | 90 | 6.6 | 10 s |
| threshold | 1 | 6.5 | 389 s |
| offset | 96 | 6.2 | 11 s |
| trip | 24 | 5.7 | 19 s |
| kick | 5 | 5.4 | 72 s |
| window_delay | 13 | 4.3 | 21 s |
| pd | 1 | 4.2 | 251 s |
| ac | 40 | 2.5 | 6 s |
| hysteresis | 5 | 2.2 | 29 s |
| window | 13 | 1.4 | 8 s |
| flow | 1 | 1.3 | 76 s |
| noise | 5 | 0.5 | 6 s |
| bias | 5 | 0.3 | 4 s |
| logic | 1 | 0.0 | 2 s |

The ambient-step and wake-into-light benches take 63 of the 216 minutes; each of their runs costs about as much as a link run. At 240 CPU minutes the whole .ci/run would take more than CI's two hours on a 2-core machine, against a target of at most 200 CPU minutes, which is not met yet. Run durations on this machine vary by a factor of 2 to 3 from run to run, so the figures compare only within one run.

Rows not yet met and parts not yet built are listed in signoff/pending, which CI prints: the two ambient-step rows at ff_hot, the two stretch rows (sensitivity and gain step error), the trip centre's limit, and the findings of the last review that later work answers.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the build machine; it is a required tool. Two configurations are run: signoff/botar.toml holds every row of the receiver, and signoff/tia.toml holds the drawn leaf to DRC in KLayout and Magic, LVS in netgen and its own bandwidth row. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Use

    make link        # the whole receiver on PRBS7 at the typical corner
    make check       # the tests and the whole sign-off run

`make ac CORNER=ss_cold` and the like run one bench at one corner, `make psrr-stat RUN=...` runs the supply rejection over 40 mismatch samples at ss_cold and ss_hot, `make threshold-search RUN=...` searches the link's noiseless error onset at tt, `make layout` draws the tia leaf, `make crossings` runs the corner crossings, the logic benches run with `make logic`, and `make logic-gates` reruns the flow. ngspice, Icarus Verilog, Yosys, OpenROAD with its flow scripts under FLOW_HOME, Magic, netgen, KLayout, Python 3 with NumPy, SciPy and Matplotlib and the SKY130 kit under PDK_ROOT are needed; .ci/run installs the Debian and Python packages and calls `make check`.
