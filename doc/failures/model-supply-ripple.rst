Model supply ripple against the transistors
===========================================

The model's supply-ripple sweep does not follow the transistors. At tt and 78 dBohm in run M1 (Model sweeps, under doc/), the model gives 55 to 63 dB of rejection from 5 to 20 MHz where the transistors give 74 to 83 dB, and 58 dB at 1 MHz where the transistors give 51 dB. Both stay above the 30 dB row, which the psrr bench holds on the transistors at every corner and over mismatch, so no row depends on the model's figure.

The model's ripple is the sum of two terms, each also given alone in the sweep:

.. list-table::
   :header-rows: 1

   * - frequency
     - input term alone
     - output term alone
     - model
     - transistors
   * - 1 MHz
     - 60.7 dB
     - 62.1 dB
     - 58.3 dB
     - 51.0 dB
   * - 5 MHz
     - 55.1 dB
     - 71.0 dB
     - 55.1 dB
     - 73.6 dB
   * - 20 MHz
     - 62.4 dB
     - 89.0 dB
     - 62.7 dB
     - 82.5 dB
   * - 100 MHz
     - 52.3 dB
     - 98.3 dB
     - 52.4 dB
     - 57.2 dB

The input term, the input common mode driving the difference of the two fitted input capacitances (48 fF at tt), dominates from 2 to 100 MHz and is 10 to 20 dB too large there. The fitted capacitances are those that the feedback network sees, and they hold the pair's Miller capacitance and the photodiode and dummy capacitances to vpd and vss. Only the part of each that is referred to a node the supply does not move turns input common mode into a differential current, so the fitted difference overstates it. At 1 MHz the transistors carry a path that the model lacks. It was not traced node by node; the offset loop's sink, which sits on the photodiode input alone, is the likely one, since ripple on its bias moves one input only.

The fix would split each input capacitance by the node it is referred to, from a block run with the supply driven and the input nodes held, and add the sink's supply coupling as a third term. It is not made yet, and the sweep in Model sweeps stands as recorded.
