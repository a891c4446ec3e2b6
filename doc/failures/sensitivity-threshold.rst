Sensitivity against its threshold
=================================

The model's sensitivity was 2 Q times the rms noise from 1 kHz to 100 MHz, 0.52 to 0.56 uA pp in run S3, which met the stretch goal of 1 uA pp. The noiseless link at tt made errors well above that, so the figure left out most of what a bit must clear. It now counts every term:

    i_pp = [ (H + 2 abs(V_trip)) / Zt + 2 Q sqrt(i_n^2 + i_s^2) ] / (1 - 2 abs(r) - c)

with the hysteresis H and the trip centre V_trip on outp minus outn from the trip bench (worst of 8 mismatch samples), Zt at 10 MHz and the closure c from the closed loop, the residual r of the light's average at the first counted bit from a burst of the link's PRBS7 at the figure's own amplitude, the circuit's noise i_n at the output of the slicer's second stage, where the hysteresis acts, integrated to 10 GHz, and the shot noise i_s of 30 uA through the same response. The figures below are from run M2, the model bench at the five corners with `signoff sim --samples 0` on 2026-12-23, on the extracted tia.

.. list-table::
   :header-rows: 1

   * - corner
     - H (mV)
     - V_trip (mV)
     - Zt (kohm)
     - threshold (uA pp)
     - i_n (nA)
     - i_s (nA)
     - noise term (uA pp)
     - r (%)
     - c (%)
     - sensitivity (uA pp)
   * - tt
     - 2.52
     - -4.61
     - 7.93
     - 1.48
     - 82.0
     - 38.7
     - 1.09
     - 16.3
     - 4.2
     - 4.06
   * - ss_hot
     - 2.97
     - -5.22
     - 9.57
     - 1.40
     - 75.5
     - 34.7
     - 1.00
     - 23.9
     - 5.3
     - 5.11
   * - ss_cold
     - 1.74
     - -4.09
     - 9.50
     - 1.04
     - 69.7
     - 41.1
     - 0.97
     - 20.2
     - 6.6
     - 3.80
   * - ff_hot
     - 4.55
     - -6.04
     - 6.55
     - 2.54
     - 106
     - 33.8
     - 1.34
     - 22.4
     - 7.5
     - 8.14
   * - ff_cold
     - 2.61
     - -4.33
     - 6.45
     - 1.75
     - 92.2
     - 38.2
     - 1.20
     - 12.9
     - 9.9
     - 4.58

No single term holds the figure. At tt the threshold is 1.48 uA pp, of which the worst sample's trip centre is 1.16 uA and the hysteresis 0.32 uA. The noise adds 1.09 uA, and the residual and the closure then take 37% of the half eye, which raises the sum by 1.6 times. ff_hot is worst because its trip centre, its hysteresis and its noise are all largest, on the smallest transimpedance.

The noise term is larger than the noise row suggests. The noise row stops at 100 MHz, as the specification defines it, and gives 32.3 nA at tt. The density on outp minus outn referred to the input is 2.6 pA/rtHz at 10 MHz, 4.2 at 100 MHz and still 1.8 at 500 MHz, because the TIA's output noise does not fall with its signal response, and the slicer passes it to about 1 GHz. The same noise integrated to 300 MHz, 1 GHz and 10 GHz is 63, 78 and 87 nA at the output (the model bench's slicer deck with its noise taken at outp minus outn, run once by ngspice at tt on the netlist of the model bench's run). The slicer's own stages change it little, since the figure at the second stage is 82 nA.

The residual is larger than the offset loop's time constant alone gives. At tt the loop's small-signal time constant is 1.3 us, which leaves 11% of the light's average after 2 us, and r is 11% at 0.8 uA pp. At 4 uA pp the offset amplifier's input, s1, swings about 65 mV either way, beyond its weak-inversion range, so the loop slows and r grows to 16%.

The model was held against the transistors with its noise at zero. At tt and 30 uA the nominal terms give an onset of 0.82 uA pp. The link makes 44 errors in 127 bits at 0.8 times that and none at 1.2 times (threshold bench), and the search of run T1 finds the first error-free amplitude between 0.835 and 0.872 uA pp, 2 to 6% above the prediction (Noiseless error onset of the link, under doc/).

What the circuit must change
----------------------------

At 1 uA pp and 78 dBohm the eye on outp minus outn is 7.93 mV pp, so its half is 3.97 mV. The budget below holds the figure at 1 uA pp at tt.

.. list-table::
   :header-rows: 1

   * - term
     - now, tt
     - budget
   * - residual and closure, 2 r + c
     - 37%
     - 12% (r at most 4%, c at most 4%), so 3.49 mV of half eye is left
   * - half the hysteresis and the trip centre, H / 2 + abs(V_trip)
     - 5.87 mV
     - 1.0 mV (hysteresis about 1 mV, trip centre at most 0.5 mV over mismatch)
   * - 6 sigma of noise on outp minus outn
     - 6 x 0.72 mV
     - 2.49 mV, so at most 0.41 mV rms, 52 nA at the input

The shot noise of 30 uA alone is 39 nA through today's response, so the noise budget leaves 34 nA for the circuit, which is about its figure to 100 MHz today. The decision must therefore see a bandwidth close to the TIA's own, about 100 MHz, so that the noise beyond it is cut before the hysteresis stage. The trip centre must be nulled behind the stages that set it, or those stages sized to match to about 0.2 mV, and the loop must start each burst in its fast mode so that the light's average is gone before the first counted bit.
