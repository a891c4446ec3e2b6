Dark toggling blamed on slicer kickback
=======================================

In the first cut the receiver toggled its data output in the dark. In the wake bench at tt with 30 uA ambient, data changed 942 times between 7 and 12 us (about 95 MHz), outp minus outn stayed up to 10.9 mV away from its settled value, and the wake-up time read 10.8 us. Kickback from the slicer onto the TIA outputs, with the offset loop holding the slicer at its threshold, was the suspected cause.

The kick bench drives a 5 uA PRBS7 pattern through the TIA at 78 dBohm, once with the slicer running and once with it powered down, and takes the peak difference of outp minus outn. Its first runs, with the bench photodiode, gave 1.6 to 3.5 mV, and the figure moved by more than 10 mV when only the time step or the integration method changed, even with the slicer powered down in both runs. A run that saved every node traced the difference to the kit junction inside the bench photodiode. The kit's diode subcircuit has an internal series resistance of about 0.1 nOhm, so ngspice resolves its current only to one unit in the last place of the junction voltage over that resistance. The reverse-biased junction, which should carry femtoamperes, stepped between 0, 1.9 and 3.8 uA (multiples of 2^-19 A) as its anode moved by microvolts. One step is 15 mV on outp minus outn at 78 dBohm. With that junction left out of the photodiode and nothing else changed, the first-cut receiver settled in 1.48 us and data did not move again, and the wake run took 47 s of CPU instead of about 6 minutes.

Without the junction, runs of the kick bench that saved each slicer stage, and that powered the later stages separately from stage 1, gave the path of the real kick at tt with the first-cut TIA:

.. list-table::
   :header-rows: 1

   * - quantity
     - first cut
     - new slicer
   * - outp minus outn, peak
     - 21.1 mV
     - 21.0 mV
   * - stage 1 (s1p minus s1n), peak
     - 86 mV
     - 87 mV
   * - stage 2, peak
     - 284 mV
     - 311 mV
   * - stage 3, peak
     - 753 mV
     - 779 mV
   * - differential-to-CMOS nodes, peak to peak
     - 0.58 V
     - 0.60 V
   * - kick of the later stages on s1p minus s1n
     - 0.92 mV
     - 1.27 mV
   * - kick on outp minus outn
     - 0.19 mV
     - 0.11 mV
   * - part from the change of stage 1's own load at power-down
     - 0.19 mV
     - 0.11 mV
   * - part from the later stages through stage 1
     - 0.004 mV
     - 0.003 mV

The slicer's own kick was therefore a fifth of the 1 mV kick budget, and almost all of it is the input capacitance of stage 1 changing when the slicer powers down, not switching.

Fix: the bench photodiode no longer carries the kit junction. It is 1 pF, 50 ohm and the pad, which is the photodiode the specification describes, and every bench uses it. The slicer was also changed so that a small disturbance cannot make it chatter:

1. Stage 1 is cascoded, with the cascode gates on vdd. Its load on the TIA changes less at power-down, and the swing that the later stages put on s1p and s1n stays off the TIA outputs. Its load resistors were shortened from 6.5 to 5.1 um, so that its gain stays at 4.1, the value that the offset loop was designed for.
2. The output draws a further 10 uA from the stage-2 output that is already low. This gives a hysteresis of 3.0 mV on outp minus outn at tt, after stage 1, which the offset loop senses and which stays linear.

With the receiver as it now stands, the kick and hysteresis benches give:

.. list-table::
   :header-rows: 1

   * - corner
     - kick
     - hysteresis
   * - tt
     - 0.10 mV
     - 3.0 mV
   * - ss_hot
     - 0.10 mV
     - 3.4 mV
   * - ss_cold
     - 0.14 mV
     - 2.2 mV
   * - ff_hot
     - 0.06 mV
     - 5.2 mV
   * - ff_cold
     - 0.07 mV
     - 3.1 mV

The hysteresis is at least 15 times the worst kick, and at most about a quarter of the 20 mV half swing of a 5 uA signal. Without the junction, the wake bench counts no data edge from 7 to 12 us at any of the five corners, with 0 and 30 uA ambient, and wakes in 1.2 to 1.8 us.

With the junction, the new slicer still toggled in the dark (468 edges from 7 to 12 us and a wake-up time of 11.0 us at tt with 30 uA), because a 15 mV step exceeds any hysteresis that a 40 mV signal can afford, and the link bench at tt with 450 uA stopped at 3.44 us on a time step that was too small. Both pass without it; the figures of the sign-off run are in the README.

All figures are from `signoff sim` runs of the kick, hysteresis, wake and link benches at the corners named, and from copies of the kick, wake and link benches that saved the slicer's stages or, before the fixture changed, left out the junction.
