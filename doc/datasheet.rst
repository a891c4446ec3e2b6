BOTAR infrared receiver front end
=================================

BOTAR is a power-gated differential receiver front end for a 100 Mb/s short-reach infrared link, built as a hard macro on SKY130 from the kit's devices and its sky130_fd_sc_hd cells. It takes the current of an external photodiode and delivers a gain-controlled differential signal (outp, outn) and a sliced CMOS data bit. It runs from a 1.71 to 1.89 V rail shared with switching logic, from 0 to 100 C, and draws under 2 uA when powered down.

Features
--------

- Two-stage fully differential transimpedance amplifier with four gain steps, 60, 66, 72 and 78 dBohm, and at least 70 MHz of bandwidth on each
- Feedback resistor Rf and second-stage load Ri switched together in a fixed ratio, so the loop's unity-gain frequency stays nearly constant across the steps
- Offset loop that removes up to 30 uA of ambient photocurrent, with a low corner under 200 kHz and a fast mode for acquisition
- Automatic gain control from two window comparators and a 25 MHz up/down counter, with a 64-clock acquisition after every reset that light may end early with a step down
- Limiting slicer with about 3 mV of hysteresis and a CMOS data output
- One power-down pin that turns every branch off and pulls the photodiode bias low
- Input-referred circuit noise of about 34 nA rms from 1 kHz to 100 MHz at 78 dBohm with 30 uA ambient, beside about 30 nA of the ambient's own shot noise, and at least 30 dB of supply rejection from 1 to 100 MHz, 34 dB at mean minus 3 sigma over mismatch

Block diagram
-------------

::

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

The photodiode sits between vpd and in. The second TIA input carries a dummy capacitance that matches the photodiode and its pad. The offset loop senses the slicer's first stage and integrates onto a MIM capacitor that drives an NMOS sink on the photodiode input, together with a pedestal on the dummy input that steps with the gain. The window comparators set sticky flags that the gain-control logic samples through two-flop synchronisers.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - iref
     - in
     - 20 uA reference current, sunk into the macro
   * - pd
     - in
     - power-down, active high; also restarts the gain control at 78 dBohm. Hold pd high until vdd is within 1.71 to 1.89 V, then release it: the wake-up time counts from that release. With pd held low through a slow supply ramp, the 64-clock acquisition can end before the supply is up, the offset loop then removes the ambient in its slow mode, and the output settles much later than the wake-up time.
   * - rstn
     - in
     - logic reset, active low
   * - clk
     - in
     - 25 MHz clock
   * - in
     - in
     - photodiode anode
   * - vpd
     - out
     - filtered photodiode cathode bias, low in power-down
   * - outp, outn
     - out
     - TIA differential output, for no external load: the bandwidth and peaking figures hold with only the macro's slicer and window comparators on them, and an external load raises the peaking
   * - data
     - out
     - sliced data
   * - gain1, gain0
     - out
     - gain code, 0 = 60 dBohm, 3 = 78 dBohm

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply voltage
     - 1.71
     - 1.8
     - 1.89
     - V
   * - temperature
     - 0
     - 27
     - 100
     - C
   * - reference current
     -
     - 20
     -
     - uA
   * - clock frequency
     -
     - 25
     -
     - MHz
   * - ambient photocurrent
     - 0
     -
     - 30
     - uA
   * - signal photocurrent, peak-to-peak
     - 5
     -
     - 450
     - uA
   * - photodiode capacitance, with 50 ohm in series and a 0.2 pF pad
     -
     - 1
     -
     - pF
   * - external load on outp and outn, each
     -
     -
     - 0
     - fF

The bandwidth and peaking figures hold with no external load on outp and outn. Each carries only the macro's slicer and two window comparators and 20 fF of wiring, as in every receiver bench. An external load on them raises the peaking.

Electrical characteristics
--------------------------

The table is generated from run S7, .ci/run calling `make check` on a clean clone on 2026-12-24: `signoff run signoff/botar.toml` and `signoff run signoff/tia.toml` over the five corners (tt at 1.8 V and 27 C; ss at 1.71 V with high resistance and capacitance at 100 and 0 C; ff at 1.89 V with low resistance and capacitance at 100 and 0 C), with 8 mismatch samples where a row asks for them. Min and max are taken over every corner, sample and condition of the row, and typ is the tt figure, or its range over the row's conditions (gain steps, ambient, signal level). The source column says what was simulated. Every receiver bench runs the tia leaf from its C-only extraction and the other leaves from their schematics with estimated wire loads ("extracted tia"). The tia leaf's own row runs the extraction alone ("extracted leaf"). The model rows come from the behavioural model fitted at each corner to block runs of the same netlist ("model"), the logic rows from the RTL in Icarus ("RTL"), and the flow rows from the routed layout of the logic ("routed").

.. include:: datasheet_table.rst

Two stretch rows are not met. The gain step error holds 1 dB at tt, but the resistor corners alone move the untrimmed transimpedance by about 1.2 dB, so it misses at the other corners (failure note "Gain steps off nominal at the resistor corners"). The model's sensitivity is 3.35 to 5.57 uA pp against under 1 uA (see Sensitivity below). The trip centre is printed over 8 mismatch samples without a limit, which comes with the threshold circuit. The noise row is the circuit's own noise, as the specification defines it, and leaves out the shot noise of the 30 uA ambient, 28.0 to 30.9 nA over the corners through the same transimpedance and band (model run M3, on the design before S6), which adds in power. Noise is an estimate from .noise of the analog receiver with its loops closed and a static gain code in place of the clocked logic, since ngspice has no periodic noise analysis.

The offset loop's low corner also holds at the corner crossings that the operating conditions allow beyond the five corners of the table, at most 164.7 kHz with fast transistors and high passives at 1.89 V and 0 C (run X5, Corner crossings under doc/). Its amplifier's transconductance is set by a reference of n kT/q ln(8) across res_high_po, which keeps the low corner from following temperature and the resistor corner.

The supply rejection row holds every one of its 8 mismatch samples at each corner, and a second row holds their mean minus 3 sigma at ss_cold and ss_hot, where the rejection spreads most. Over 40 samples with 30 uA (run P2, `make psrr-stat`) the mean minus 3 sigma is 34.4 dB at ss_cold and 35.0 dB at ss_hot.

Ambient step and wake into light
--------------------------------

The ambient-step bench sends 5 uA pp PRBS7 at 78 dBohm in the dark, with the light from 3 us as in the link bench, and steps the ambient from 0 to 30 uA in 50 ns at 5.5 us. The recovery is the time from the step to the last bit error, which 127 error-free bits must follow. No bit is wrong before the step. At ff_hot the step's peak stays under the high window, so no gain step brings the offset loop's acquisition current, and the data does not recover within the 6.4 us that the run follows (failure note "Slow recovery from an ambient step"). That row is open.

Woken into live light, power-down is released 0.5 us before PRBS7 arrives with 30 uA ambient, so the light comes during the 64-clock acquisition. A high window flag may end the acquisition with a step down from its clock 28 on, and the gain settling is held to 2 us from the light, as for the link. Both tables are from run S7.

.. include:: datasheet_corners.rst

Sensitivity
-----------

The sensitivity at a bit error rate of 1e-9 is the peak-to-peak photocurrent at which a bit clears every term of the slicer's decision:

    i_pp = [ (H + 2 abs(V_trip)) / Zt + 2 Q sqrt(i_n^2 + i_s^2) ] / (1 - 2 abs(r) - c),   Q = 5.998

H is the hysteresis and V_trip the trip centre on outp minus outn against the operating point that the offset loop has nulled, the worst of 8 mismatch samples. Zt is the transimpedance at 10 MHz. i_n is the circuit's noise at the slicer's second stage, where the hysteresis acts, integrated to 10 GHz, and i_s the shot noise of the 30 uA ambient through the same response. r is the share of the light's own average that the offset loop has not yet removed at the first counted bit, 2 us after the light arrives, and c the share of the eye that the closed loop's response closes on PRBS7. Every term is measured on the transistors at 78 dBohm with 30 uA ambient by the model bench (run S7).

.. list-table::
   :header-rows: 1

   * - corner
     - H (mV)
     - V_trip (mV)
     - Zt (kohm)
     - threshold (uA pp)
     - i_n, i_s (nA rms)
     - r (%)
     - c (%)
     - sensitivity (uA pp)
   * - tt
     - 2.93
     - 3.57
     - 7.93
     - 1.27
     - 80.5, 39.0
     - 17.5
     - 3.8
     - 3.83
   * - ss_hot
     - 3.24
     - 3.59
     - 9.66
     - 1.08
     - 75.1, 36.0
     - 17.9
     - 5.3
     - 3.53
   * - ss_cold
     - 2.19
     - 3.16
     - 9.49
     - 0.90
     - 68.7, 41.3
     - 19.5
     - 5.7
     - 3.35
   * - ff_hot
     - 4.53
     - -4.24
     - 6.56
     - 1.98
     - 102, 34.1
     - 16.9
     - 7.4
     - 5.57
   * - ff_cold
     - 3.00
     - 4.04
     - 6.44
     - 1.72
     - 89.6, 38.2
     - 16.3
     - 8.2
     - 4.88

With its noise at zero and the nominal trip, the same equation predicts the amplitude at which the noiseless link starts to make errors: 0.770 uA pp at tt and 30 uA. The link on transistors makes 44 errors in 127 bits at 0.8 times that amplitude and none at 1.2 times (threshold bench, run S7). On the design before S6's changes to the tia and the slicer, its first error-free amplitude lay between 0.835 and 0.872 uA pp (run T1, Noiseless error onset of the link). The figure is held by the threshold, the noise beyond 100 MHz and the residual in about equal parts (failure note "Sensitivity against its threshold").

Typical performance
-------------------

Each figure is drawn by scripts/datasheet.py (`make datasheet RUN=S7 MODEL_RUN_NAME=M5`) from run S7, and the transimpedance figure's model from run M5 (`make model-run` at tt on S7's design), and names them.

.. image:: plots/transimpedance.png

The model's transimpedance at tt for each gain step, with 30 uA ambient, and the transistors' own closed loop at 78 dBohm on the same netlist.

.. image:: plots/noise.png

Input-referred current noise density at tt and 78 dBohm from the model, with the share of each group of devices.

.. image:: plots/supply.png

Supply rejection at tt and 78 dBohm, from the model and from the transistors, nominal and over the 8 mismatch samples at 0 and 30 uA that the row is judged on. The samples, not the nominal curve, set the row. The model is pessimistic from 2 to 100 MHz (failure note "Model supply ripple against the transistors").

.. image:: plots/wake.png

Wake-up from power-down at tt, 78 dBohm and 30 uA ambient. pd falls at 1 us.

.. image:: plots/eye.png

Eye of outp - outn at tt on PRBS7 at 100 Mb/s, 5 uA peak-to-peak over 30 uA ambient, folded over two bits, over the 127 bits that the link rows count.

Behavioural model
-----------------

The model (model/) is a set of Python modules, one a quantity, whose parameters the model bench fits at each corner to short block runs of the same netlist. These are the open-loop TIA with its feedback ports driven and held, the device noise grouped into the input pair, Rf, Ri, the sink and the pedestal, the common-mode ripple, and the offset loop. The closed loop is Zt = (A Rs - Ro) P / (1 + A B + s Ro Cin P), with the two-pole open-loop gain A, the input pole P = 1 / (1 + s Rf Cin), the feedback factor B with its own pole, the output resistance Ro and the photocurrent's transresistance Rs. Its bandwidth at 78 dBohm is within 4.0% of the transistors at every corner in S7. The terms of the slicer's decision come from three more decks: the trip bench's deck over 8 mismatch samples, a burst of the link's light, and the noise at the slicer. Its sensitivity, ambient and supply-ripple sweeps are recorded in Model sweeps, under doc/.

Layout
------

.. image:: tia_layout.png

The tia leaf is drawn by layout/tia.tcl in batch Magic from the kit's device generators; `make plot` draws this picture from it. It measures 76.5 by 269.4 um. The input pair is a common-centroid, interdigitated array with end dummies and a guard ring, the two halves of every differential device are mirrored about one axis, and the Rf and Ri strings of the two sides are interleaved units with dummies at the row ends. The other leaves and the logic are not drawn in the macro yet; the logic has been through the stock OpenROAD flow on its own.
