BOTAR infrared receiver front end
=================================

BOTAR is a power-gated differential receiver front end for a 100 Mb/s short-reach infrared link, built as a hard macro on SKY130 from the kit's devices and its sky130_fd_sc_hd cells. It takes the current of an external photodiode and delivers a gain-controlled differential signal (outp, outn) and a sliced CMOS data bit. It runs from a 1.71 to 1.89 V rail shared with switching logic, from 0 to 100 C, and draws under 2 uA when powered down.

Features
--------

- Two-stage fully differential transimpedance amplifier with four gain steps, 60, 66, 72 and 78 dBohm, and at least 70 MHz of bandwidth on each
- Feedback resistor Rf and second-stage load Ri switched together in a fixed ratio, so the loop's unity-gain frequency stays nearly constant across the steps
- Offset loop that removes up to 30 uA of ambient photocurrent, with a low corner under 200 kHz and a fast mode for acquisition
- Automatic gain control from two window comparators and a 25 MHz up/down counter, with a 64-clock acquisition after every reset
- Limiting slicer with about 3 mV of hysteresis and a CMOS data output
- One power-down pin that turns every branch off and pulls the photodiode bias low
- Input-referred noise of about 34 nA rms at 78 dBohm with 30 uA ambient, and at least 30 dB of supply rejection from 1 to 100 MHz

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
     - power-down, active high; also restarts the gain control at 78 dBohm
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
     - TIA differential output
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

Electrical characteristics
--------------------------

The table is generated from run S3, `make check` on 2026-12-23: `signoff run signoff/botar.toml` and `signoff run signoff/tia.toml` over the five corners (tt at 1.8 V and 27 C; ss at 1.71 V with high resistance and capacitance at 100 and 0 C; ff at 1.89 V with low resistance and capacitance at 100 and 0 C), with 8 mismatch samples where a row asks for them. Min and max are taken over every corner, sample and condition of the row, and typ is the tt figure, or its range over the row's conditions (gain steps, ambient, signal level). The source column says what was simulated. Every receiver bench runs the tia leaf from its C-only extraction and the other leaves from their schematics with estimated wire loads ("extracted tia"). The tia leaf's own row runs the extraction alone ("extracted leaf"). The model rows come from the behavioural model fitted at each corner to block runs of the same netlist ("model"), the logic rows from the RTL in Icarus ("RTL"), and the flow rows from the routed layout of the logic ("routed").

.. include:: datasheet_table.rst

One row is not met. The gain step error is a stretch goal of 1 dB. It holds at tt, but the resistor corners alone move the untrimmed transimpedance by about 1.2 dB, so it misses at the other corners (failure note "Gain steps off nominal at the resistor corners"). Noise is an estimate from .noise of the analog receiver with its loops closed and a static gain code in place of the clocked logic, since ngspice has no periodic noise analysis.

Typical performance
-------------------

Each figure is drawn by scripts/datasheet.py (`make datasheet RUN=S3`) from run S3 and names it.

.. image:: plots/transimpedance.png

The model's transimpedance at tt for each gain step, with 30 uA ambient, and the transistors' own closed loop at 78 dBohm on the same netlist.

.. image:: plots/noise.png

Input-referred current noise density at tt and 78 dBohm from the model, with the share of each group of devices.

.. image:: plots/supply.png

Supply rejection at tt and 78 dBohm, from the model and from the transistors. The model is pessimistic from 2 to 100 MHz (failure note "Model supply ripple against the transistors").

.. image:: plots/wake.png

Wake-up from power-down at tt, 78 dBohm and 30 uA ambient. pd falls at 1 us.

.. image:: plots/eye.png

Eye of outp - outn at tt on PRBS7 at 100 Mb/s, 5 uA peak-to-peak over 30 uA ambient, folded over two bits after the gain has settled.

Behavioural model
-----------------

The model (model/) is a set of Python modules, one a quantity, whose parameters the model bench fits at each corner to short block runs of the same netlist. These are the open-loop TIA with its feedback ports driven and held, the device noise grouped into the input pair, Rf, Ri, the sink and the pedestal, the common-mode ripple, and the offset loop. The closed loop is Zt = (A Rs - Ro) P / (1 + A B + s Ro Cin P), with the two-pole open-loop gain A, the input pole P = 1 / (1 + s Rf Cin), the feedback factor B with its own pole, the output resistance Ro and the photocurrent's transresistance Rs. Its bandwidth at 78 dBohm is within 4% of the transistors at every corner in S3. Its sensitivity, ambient and supply-ripple sweeps are recorded in Model sweeps, under doc/.

Layout
------

.. image:: tia_layout.png

The tia leaf is drawn by layout/tia.tcl in batch Magic from the kit's device generators; `make plot` draws this picture from it. It measures 76.5 by 257 um. The input pair is a common-centroid, interdigitated array with end dummies and a guard ring, the two halves of every differential device are mirrored about one axis, and the Rf and Ri strings of the two sides are interleaved units with dummies at the row ends. The other leaves and the logic are not drawn in the macro yet; the logic has been through the stock OpenROAD flow on its own.
