Gain control woken into live light
==================================

When power-down is released while light is already arriving, the gain control held its window flags clear for the whole 64-clock acquisition, so the gain could not step down until the acquisition had ended. The wake-into-light bench (benches/wake_light.sp) releases power-down at 1 us with 30 uA of ambient light and starts PRBS7 at 1.5 us. With the old logic at tt and 450 uA pp, the last gain step came 3.24 us after the light and 3.74 us after the release (run W0, `signoff sim` of the bench at tt on the earlier logic), against 2 us for the link's settling. At 5 uA pp the gain never leaves 78 dBohm.

Letting a high flag step the gain down at any clock of the acquisition is not safe, because of what the window comparators see in the dark. The offset loop starts from an empty integrator, which slews at 0.7 to 0.8 V/us in the acquisition and must pass about 0.5 V before the sinks conduct. Until then all of the ambient flows through Rf, and 30 uA at 78 dBohm is close to the 250 mV high threshold. A run of the dark wake-up (run W1) that saved outp minus outn, the integrator, hi, lo, fast and the gain code gave, with clocks counted from the start of the acquisition (0.18 us after the release at tt, 0.22 us at ss_cold):

.. list-table::
   :header-rows: 1

   * - quantity, 30 uA, dark
     - tt
     - ss_cold
   * - outp minus outn, 0.2 to 0.8 us after the release
     - 231 to 252 mV
     - 268 to 293 mV
   * - integrator when outp minus outn starts to fall
     - 0.46 V
     - 0.50 V
   * - hi, only rise in the acquisition
     - clock 9.2
     - clock 4.8
   * - hi, last fall
     - clock 17.3
     - clock 22.5
   * - lo, last fall
     - clock 29.2
     - clock 35.3
   * - outp minus outn within 10 mV
     - 1.50 us after the release
     - 1.82 us after the release

Without ambient light, hi fires only on the release transient, before the acquisition starts. A 5 uA pp signal on top of 30 uA, which never needs a step, makes hi rise three to six times while the offset passes the threshold, up to clock 20.3 at tt and 26.3 at ss_cold (run W2, the same with 5 uA of light during the acquisition). A guard that waits for the flag to repeat would therefore take that step, and so would a noisy offset that sits at the threshold.

Fix: the high flag is armed from clock 28 of the acquisition (ArmClocks in rtl/gain_ctrl.sv), and a high flag after that ends the acquisition with a step down and the usual 8-clock freeze. The flag synchronisers are now held clear by their own register, which follows fast except in the armed part of the acquisition. The low flag cannot step the gain during the acquisition, since the gain is still at 78 dBohm there. The three steps from 78 to 60 dBohm end 25 to 28 clocks after the arm, and the light arrives at clock 7 or 8, so clock 28 leaves 78 ns of the 2 us at ss_cold and a guard of 1.7 clocks against the 5 uA case there. Both margins are small, and an arm two clocks earlier or later loses one of them. A faster decision needs either a shorter freeze or a window comparator that reports each polarity, because the ambient offset has one sign and a strong signal swings both ways.

The wake bench now counts gain code changes after the release (wake.gain_steps), and its rows hold that count at 0 in the dark at every corner, with rstn released late and over the 8 mismatch samples. With the new logic no dark wake-up takes a step, so the wake rows read as before: 1.38 and 1.50 us at tt with 0 and 30 uA, 1.82 us at ss_cold with 30 uA, 1.45 to 1.54 us over the samples at tt, the same with rstn released late, and no data edge (runs W4 and W5, `signoff sim` of the wake bench at the five corners, with its samples at tt and rstn released late).

.. list-table:: Woken into light, 30 uA ambient, 450 uA pp (run W3, `signoff sim` of the bench at the five corners)
   :header-rows: 1

   * - corner
     - settling from the light
     - settling from the release
     - bit errors in 127 bits
     - eye
   * - tt
     - 1.80 us
     - 2.30 us
     - 0
     - 4.25 ns
   * - ss_hot
     - 1.80 us
     - 2.30 us
     - 0
     - 3.25 ns
   * - ss_cold
     - 1.92 us
     - 2.42 us
     - 0
     - 4.00 ns
   * - ff_hot
     - 1.80 us
     - 2.30 us
     - 0
     - 6.00 ns
   * - ff_cold
     - 1.80 us
     - 2.30 us
     - 0
     - 5.50 ns

At 5 uA pp the gain stays at 78 dBohm at every corner, with no bit error in 127 bits and an eye of 8.5 to 9 ns. The eye at 450 uA is narrower than in the link bench (5.5 ns at tt), because the acquisition ends early and the offset loop is still removing the light's average when the counted bits start, 2 us after the light.
