Supply ripple in the output common mode
=======================================

The first cut rejected supply ripple by 20.1 dB at ff_cold against 30 dB. A decomposition deck at ff_cold with 30 uA and no mismatch, run with `signoff sim` during design, gave the path at 100 MHz:

.. list-table::
   :header-rows: 1

   * - node
     - ripple
   * - common-mode feedback output, the stage-2 load gates
     - -0.5 dB
   * - output common mode
     - -1.4 dB
   * - input common mode
     - -15.6 dB
   * - differential input
     - -36 dB
   * - differential output
     - -20.7 dB

The stage-2 loads were PMOS whose gates the common-mode amplifier drove from a vss-referenced output, so every volt of ripple on vdd appeared across their gate and source, and the common-mode loop could only cancel it by moving the output common mode with the supply. The input common mode followed through Rf, and the 130 fF by which the dummy misses the bench photodiode at the cap corners turned it into a differential signal.

Each change below was made at the node that the previous run showed to carry the ripple.

1. The common-mode loop was moved to the stage-2 tails, which are referred to vss, and the PMOS loads were biased from a replica diode on vdd with about 3 pF to vdd. ff_cold rose to 35.5 dB, but ss_cold fell to 21.6 dB: the standard-threshold stage-2 pair left its tails 0.15 V, in triode.
2. The stage-2 pair became lvt, which gave the tails 0.2 V more. Over 8 samples the worst case was then 23.9 dB at ss_cold. The same deck with the stage-1 loads on a separate quiet supply cut the output common mode at 100 MHz from -15.8 to -25.6 dB, so the stage-1 outputs, which followed vdd through their PMOS diode loads, were moving the stage-2 sources and through them the tail currents.
3. Stage 1 got PMOS current sources that give a little more current than the pair takes, 560 ohm loads to a node cm1, and a PMOS follower that holds cm1 from a vss-referenced diode stack. The output common mode at ss_cold fell to -22 dB at 100 MHz. Over 8 samples the worst case was 29.3 dB at ss_hot, and it followed the differential ripple at the stage-1 outputs. Those were driven by the PMOS source gates, which lagged vdd at 100 MHz, so their mismatch turned the common ripple into a differential current. A PMOS capacitor from those gates to vdd brought the worst sample to 33 dB.
4. The well of every Rf and Ri switch was on vdd, and the switch junctions, 72 um of PMOS on each input and more on the common-mode node, coupled the ripple straight into both. With those wells on vpd, the filtered photodiode bias, the supply rejection at ss_hot without mismatch rose from 37.7 to 46.5 dB, and the input common mode fell from -31.4 to -38.3 dB.

The vpd filter was then split into two sections with the same total resistance, so vpd lies more than 50 dB below the supply at 100 MHz with the drop still under 0.3 V at 255 uA. The psrr bench now prints the output and input common-mode ripple and the vpd ripple, and project rows hold them at every corner.
