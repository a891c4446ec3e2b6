Slow recovery from an ambient step
==================================

The ambient-step bench sends 5 uA PRBS7 at 78 dBohm in the dark and steps the ambient light from 0 to 30 uA in 50 ns at 5.5 us, 0.5 us into the link bench's counted bits. At tt and ff_cold the data recovers 0.99 and 0.87 us after the step, with 49 and 44 bits lost. At ss_hot and ss_cold it recovers after 3.56 us, with 177 bits lost. At ff_hot it does not recover by the end of the run, 6.4 us after the step: data stays high, 317 of the 640 bits compared after the step are wrong, and the recovery row has no value, which fails it. No bit was wrong before the step at any corner.

A probe run found the mechanism. It simulated the same receiver, built from botar_core with the logic and drivers of botar.sp and the offset loop's sink wired to the input through a 0 V source, and ran it to 15.5 us at tt, ss_cold and ff_hot, saving outp minus outn, s1p minus s1n, the integrator and the sink current. Each value below is the mean over the 0.1 us before the given time.

.. list-table::
   :header-rows: 1

   * - corner, time
     - outp minus outn
     - s1p minus s1n
     - integrator
     - sink current
     - gain
   * - tt, 5.4 us (before the step)
     - 8.7 mV
     - 35 mV
     - 0.660 V
     - 4.9 uA
     - 78 dBohm
   * - tt, 5.6 us
     - 184 mV
     - 484 mV
     - 0.662 V
     - 5.0 uA
     - 78 dBohm
   * - tt, 6.5 us
     - 44 mV
     - 178 mV
     - 1.036 V
     - 31.4 uA
     - 72 dBohm, then 78 dBohm in a freeze
   * - tt, 7.5 us
     - -1.1 mV
     - -4.9 mV
     - 1.087 V
     - 35.6 uA
     - 78 dBohm
   * - ss_cold, 6.5 us
     - 96 mV
     - 421 mV
     - 0.927 V
     - 18.9 uA
     - 72 dBohm
   * - ss_cold, 8.0 us
     - 80 mV
     - 361 mV
     - 0.971 V
     - 22.0 uA
     - 72 dBohm
   * - ss_cold, 10.0 us
     - 0.8 mV
     - 3.0 mV
     - 1.146 V
     - 35.0 uA
     - 78 dBohm
   * - ff_hot, 6.0 us
     - 205 mV
     - 458 mV
     - 0.612 V
     - 5.7 uA
     - 78 dBohm
   * - ff_hot, 10.0 us
     - 154 mV
     - 391 mV
     - 0.718 V
     - 12.1 uA
     - 78 dBohm
   * - ff_hot, 15.5 us
     - 92 mV
     - 261 mV
     - 0.865 V
     - 23.4 uA
     - 78 dBohm

The step puts 0.35 to 0.57 V on s1p minus s1n, far beyond the linear range of the loop's weak-inversion amplifier, so the integrator slews at the amplifier's tail current. At 78 dBohm that is 27 mV/us (ff_hot, 6.5 to 15 us), and the sink follows at about 2 uA/us, so the loop alone needs about 15 us to take up 30 uA. Only the acquisition current of a freeze, 8 clocks at about 0.8 V/us, moves the integrator faster.

Whether a freeze comes depends on the step's peak against the 250 mV high window. At tt the peak on outp minus outn is 261 mV, the high flag sets at 5.55 us, and the gain steps to 72 dBohm at 5.66 us and back to 78 dBohm at 6.30 us. The two freezes take the integrator from 0.66 to 1.04 V, most of its way. At ss_cold (peak 308 mV) the step down gives one freeze, after which the light not yet removed holds outp minus outn at 80 to 96 mV, above the 80 mV low window (43 low flags between 6.7 and 8.8 us). The step back up, and its freeze, wait until 8.86 us, and data recovers 3.56 us after the ambient step. At ff_hot the transimpedance is lowest and the peak of 219 mV stays under the high window, so there is neither a gain step nor a freeze. At 15.5 us the sink carries 23 uA of the about 35 uA that it settles to at tt and ss_cold, and outp minus outn is still 92 mV high. At the measured slew, recovery is expected about 16 us after the step. An ambient step whose peak stays under the high window at another corner (a smaller step at tt, for example) is expected to take the same slow path, but was not run.

The fix is left open, because it changes the offset loop or the gain-control logic. The loop needs a fast mode that its own offset enters, not only a gain step, for example the acquisition current while the amplifier stays saturated for longer than a few bits. That mode must not raise the loop's bandwidth during data, which the link bench, the noise row and the low-corner row hold.

The bench figures are from run A1, `signoff sim` of the ambient-step bench at the five corners with no mismatch, run to 11.9 us. The probe figures are from run A2, one `signoff sim` of the probe deck at tt, ss_cold and ff_hot, which gave the same bits lost and gain steps as the bench over the bench's span. Both ran on the design before the changes to the tia and the slicer for supply rejection. On the final design (run S6) ss_hot recovers in 3.90 us with 193 bits lost, and the other corners read as above.

A detector for that mode must tell a one-sign offset from a signal, which swings both ways within a few bits. The low window comparator already has one comparator for each polarity, so a window of 8 clocks in which only one of them fired marks such an offset. The acquisition current is no answer during data, though, because it raises the loop's low corner about 64 times, to a few MHz, where it would take the low frequencies out of the PRBS7 that the link counts. The mode needs a current between the normal and the acquisition current, or it must end before the counted bits resume, and the link rows must be rerun at both amplitudes with it.
