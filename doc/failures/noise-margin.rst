Noise margin at the fast hot corner
===================================

The first cut's input-referred noise was 39.3 nA at ff_hot against 40 nA, before the drawn input added any capacitance. A `.noise` run of the noise bench at ff_hot with per-device totals, made with `signoff sim` during design, split the output noise power as follows: the two Rf arrays 26%, the offset loop's low-noise sink and its degeneration 15%, the 2 uA pedestal 6%, the split stage-2 tails 13%, the input pair 13%, the rest under 3% a device. The input-referred density was flat at 3.4 pA/rtHz up to 20 MHz and rose to 5 pA/rtHz at 100 MHz, so 60% of the power lay between 50 and 100 MHz.

The stage-2 tails matter because the degeneration resistor between the split tails makes each tail's noise current almost wholly differential, and above the dominant pole stage 1 gives it little gain to hide behind. The supply-rejection fix first made this worse: tails of 50 and then 100 um, sized for headroom and for the common-mode loop, raised the noise to 40.8 and 41.4 nA.

Three changes recovered the margin:

1. Stage 1 now sits at about 1.3 V, referred to vss (see the note on supply ripple), which gives the stage-2 tails room for a larger overdrive. At 15 um they carry the same current with about half the transconductance of the 50 um tails (2.1 mS at ff_hot), and the fast common-mode path gains from their smaller gate capacitance.
2. The compensation capacitor fell from 18 x 18 to 10 x 10 um. More stage-1 gain above the dominant pole divides the stage-2 noise further, and the closed-loop bandwidth at ff_hot fell from 141 to 96 MHz, so less of the rising density lies inside the 100 MHz band.
3. The Rf unit was lengthened by 9% to centre the gain steps at tt, which also lowers the Rf noise current.

The noise bench then gave 37.2 nA at ff_hot and 28.9 to 34.2 nA at the other corners, on the schematic. The extracted figures are in the README.
