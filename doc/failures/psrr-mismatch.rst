Supply rejection spread by mismatch
===================================

The signed-off receiver held supply rejection over its 8 mismatch samples (worst 30.9 dB at ss_hot), but the samples spread by 12 dB, and forty samples at ss_hot with 30 uA gave a mean of 39.45 dB and a sigma of 4.41 dB, so the mean minus 3 sigma was 26.2 dB against 30 dB. The nominal receiver was at 41.3 dB there, so mismatch, not the circuit's own asymmetry, set the figure.

Decomposition
-------------

A decomposition deck ran the psrr bench's circuit at ss_hot with 30 uA and no mismatch, on the schematic, and moved one device at a time by its own one-sigma mismatch as the kit draws it (threshold for a MOSFET, sheet resistance for res_high_po, area capacitance for a MIM), printing the complex ripple on outp minus outn at 30 and 100 MHz. Every device of the tia, the common-mode amplifier, the offset loop and the slicer was moved (run Q1, `signoff sim` with `--schematic`). The worst ripple of every sample lies at 100 MHz, where the nominal ripple was 6.1 mV/V and the root sum of squares of the one-sigma terms 8.8 mV/V:

.. list-table:: One-sigma terms of the differential ripple at 100 MHz, ss_hot, 30 uA (run Q1)
   :header-rows: 1

   * - device, each half
     - sigma of the device
     - ripple per sigma
     - share of the variance
   * - slicer first pair, xin1 (w=8 l=0.15 lvt)
     - 5.0 mV
     - 4.3 mV/V
     - 49%
   * - tia stage-2 pair, xm6 and xm7
     - 2.2 mV
     - 3.3 mV/V
     - 28%
   * - tia stage-2 tails, xm8 and xm9
     - 1.2 mV
     - 2.0 mV/V
     - 11%
   * - tia stage-2 loads, xm10 and xm11
     - 0.9 mV
     - 1.4 mV/V
     - 5%
   * - stage-1 sources, load resistors and the rest
     -
     -
     - 7%

The stage-1 input pair, whose offset is three times larger than the stage-2 tails', gave 0.2 mV/V, and so did the stage-1 load resistors. What the large terms share is where their offset ends up: the offset loop nulls s1p minus s1n, so every offset between the tia's first stage and s1 (the stage-2 pair, tails and loads, the slicer's first pair) is left standing as a differential voltage across d1p and d1n. An offset ahead of d1 is nulled at the input instead and leaves d1 balanced.

Three diagnostic runs ruled out the other paths. A 100 pF capacitor holding the common-mode feedback node, and the stage-2 load gates tied four times harder to vdd, left every term unchanged, so neither the common-mode loop nor the load bias carries it. A 4 pF capacitor from cm1 to vss lowered the common-mode ripple on d1 from 0.46 to 0.32 V/V but raised the terms by a third.

The operating point at ss_hot gave the mechanism. The stage-1 pmos sources had 0.334 V across them against a saturation voltage of 0.26 V, so their output conductance was 0.55 mS and changed steeply with the drain voltage. The supply ripple across them drives a ripple current through that conductance into d1p and d1n, and a differential voltage left across d1 makes the two currents unequal, which stage 2 then amplifies. Shunting cm1 lowers the ripple on d1, which raises the ripple across the sources, and so makes it worse.

Attempts
--------

Each variant was run through the same decomposition at ss_hot (terms of the tia, the common-mode amplifier and the offset loop; the slicer terms were rerun on the last two). The prediction is the mean minus 3 sigma of 4000 draws of the linear sum of the terms on the nominal ripple.

.. list-table::
   :header-rows: 1

   * - variant
     - tia terms, root sum of squares
     - predicted mean minus 3 sigma
   * - signed-off design
     - 6.2 mV/V
     - 27.9 dB (tia terms alone)
   * - follower body on cm1 in place of vdd
     - 5.7 mV/V
     - 29.9 dB
   * - stage-2 pair at l=0.3
     - 5.5 mV/V
     - 28.5 dB
   * - stage-2 tails at four times the area
     - 5.8 mV/V
     - 29.7 dB
   * - cm1 about 60 mV lower (follower-gate current from 10 to 0.8 uA)
     - 4.1 mV/V
     - 32.0 dB
   * - stage-1 sources at half the current density
     - 4.4 mV/V
     - 31.1 dB
   * - both of the last two
     - 2.8 mV/V
     - 34.9 dB

The last variant was taken, because it acts where the ripple enters. The stage-1 sources are 480 um wide (twice the first cut) at the same current, with their reference diode doubled to match, and the follower gate's current source is a fifth of its old width, so cm1 sits about 60 mV lower. The sources now have 0.40 V across them at ss_hot and 0.41 V at ss_cold, and the stage-2 tails keep about 0.5 V at ss_cold against their 0.25 V saturation voltage. With the tia fixed, the slicer's first pair carried half the remaining variance (2.3 mV/V a side), so it was given four times its area (w=16 l=0.3, the same W/L and so the same gain), which halved its terms to 1.2 mV/V (run Q2). The tia's layout follows the schematic, and its compensation capacitor is split into two mirrored halves, so d1p and d1n now extract to 126.9 fF each (85.1 and 88.5 fF before).

.. list-table:: After the change, ss_hot, 30 uA
   :header-rows: 1

   * - run
     - figure
   * - Q2, decomposition, schematic
     - nominal 5.0 mV/V, terms 3.3 mV/V, predicted mean minus 3 sigma 33.8 dB
   * - P2, 40 samples, extracted tia
     - mean 42.14 dB, sigma 2.38 dB, mean minus 3 sigma 35.00 dB, worst 36.57 dB
   * - P2, 40 samples at ss_cold, extracted tia
     - mean 41.26 dB, sigma 2.28 dB, mean minus 3 sigma 34.41 dB, worst 36.98 dB

The largest terms left are the stage-2 pair (1.6 mV/V a side) and the slicer's first pair (1.2 mV/V a side). The same offsets also move the slicer's trip centre, which a trim or a gain ahead of the loop's sense point would remove from both.
