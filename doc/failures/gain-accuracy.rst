Gain steps off nominal at the resistor corners
==============================================

The stretch row asks every gain step within 1 dB of its nominal at every corner. The first cut missed it by 2.7 dB at ff_hot, 60 dBohm. A run of the ac bench at every corner showed that the error was not confined to the lowest step: every step read 1.5 to 1.7 dB high at the slow corners and 1.7 to 2.7 dB low at the fast ones.

Most of it is the resistor itself. The kit's res_high_po sheet resistance is 325 ohm/sq at the typical corner, 370 at the high one and 277 at the low one (+13.8% and -14.8%), and its contact heads move by 12.5%, so an untrimmed transimpedance moves by about +1.1 and -1.4 dB between the resistor corners alone. The rest comes from the loop gain A, since the transimpedance is Rf A/(1 + A) and A is smallest, about 1.5 to 2, at 60 dBohm, and from the Rf switch.

Three attempts were recorded:

1. Rf and Ri became tapped strings of equal units with each Rf switch about a tenth of its branch, so the switch share no longer grows at the low steps. With stage 1 on resistor loads, A fell at the hot corners, and the worst error rose to 3.5 dB at ff_hot, 60 dBohm (ac bench at every corner on the schematic).
2. The Rf unit was lengthened by 9% to centre the steps at tt, where they now lie within 0.25 dB. The worst error fell to 2.7 dB at ff_hot, 60 dBohm, with the slow corners 1.1 to 2.1 dB high (ac bench on the schematic).
3. The same on the extracted leaf gives 2.69 dB at ff_hot, 60 dBohm, the best figure so far; the slow corners read 1.3 to 2.0 dB high and the fast corners 1.7 to 2.7 dB low (ac bench at every corner with the extracted tia).

Any centring trades the slow corners against the fast ones, and the resistor spread alone is larger than the 1 dB the row allows, so the row cannot be met without a trim of Rf against an outside reference. The row gates nothing and is printed with its figure.
