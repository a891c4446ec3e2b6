Supply rejection measured short of 100 MHz
==========================================

The psrr bench took the worst ripple with `meas ac worst max ripple from=1e6 to=1e8` on a sweep from 1 to 100 MHz. ngspice leaves the last point of the sweep out of such a window, so the figure stopped at 94.4 MHz, where the ripple is still rising. A four-line deck showed the same measure reporting its maximum at 94.4 MHz with the window and at 100 MHz without it. At tt, sample 8 with 30 uA, the row read 41.51 dB while the curve reached 41.04 dB at 100 MHz.

The sweep is the band, so the measure now takes every point of it, with no window. Rerun at ss_hot, ss_cold and ff_cold over the row's 8 samples with `signoff sim` on the extracted tia (run P1, 2026-12-23), the worst case moved from 31.1 to 30.91 dB (ss_hot, 30 uA, sample 8), so the row still holds, with less margin than the README gave. The rerun of every corner is in the sign-off run that the README names.
