Model bandwidth against the transistors
=======================================

The first cut of the model closed the loop of an ideal feedback network: Zt = A Rf / (1 + A + s Rf Cin), with the two-pole open-loop gain A of the unloaded amplifier and the input capacitance Cin fitted from block runs. Against the transistors' own closed loop on the same netlist at 78 dBohm it was 1.7% high at tt and 9.9% high at ff_hot, so model_agreement sat on its 10% edge.

The table below holds each effect alone and then all of them, from the parameters of run M1 (`signoff sim` of the model bench alone at the five corners, with `--samples 0 --out build/model`). Each column is the model's bandwidth error against the transistors.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors (MHz)
     - ideal network
     - with the feedback lag
     - with the output resistance
     - all
   * - tt
     - 143.8
     - +1.7%
     - +23.9%
     - -19.5%
     - +0.3%
   * - ss_hot
     - 113.2
     - -1.4%
     - +20.3%
     - -21.8%
     - -3.2%
   * - ss_cold
     - 156.0
     - +1.3%
     - +18.5%
     - -18.8%
     - +0.9%
   * - ff_hot
     - 101.4
     - +9.9%
     - +32.3%
     - -11.7%
     - +3.6%
   * - ff_cold
     - 137.0
     - +7.5%
     - +32.3%
     - -14.6%
     - +3.9%

Two effects that the ideal network leaves out pull in opposite directions and nearly cancel at tt, which is why the first cut looked right there. The tapped Rf strings are a distributed line, so the feedback factor has its own pole (about 560 MHz at tt) and gain slightly above one at low frequency (1.011). That lag raises the loop's Q and so the bandwidth. The amplifier's differential output resistance (about 1.5 kohm a side, falling above 400 MHz) carries the feedback current and forms a second pole with the input capacitance through Rf, and that lowers the bandwidth.

The model now takes both from block runs with the feedback ports held and driven: Zt = (A Rs - Ro) P / (1 + A B + s Ro Cin P), with P the input pole 1 / (1 + s Rf Cin), B the feedback factor with its pole, Ro the output resistance with its pole, and Rs the photocurrent's transresistance into the pair with the outputs held. Its error over the five corners is -3.2% to +3.9% in M1.
