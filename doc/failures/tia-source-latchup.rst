Latch-up distance in the taller source well
===========================================

With the stage-1 pmos sources drawn as 24 um fingers hanging below the load row, Magic's rules found 40 points of p-diffusion more than 15 um from an n-tap (LU.3), all on the fingers near the middle of each source at about 4 um below the row. The well ring alone is 31.5 um tall there, and the gate tracks above the row keep its top edge from moving down. The KLayout deck, LVS and extraction passed, so only `signoff run signoff/tia.toml --only drawn` showed it.

Fix: a tap line on local interconnect crosses the well 7 um above the row, between the gate contacts and the gate tracks, and joins the ring at both sides. Every source finger is then within 14 um of a tap.

The split compensation capacitor met two MIM rules on its first placement, 1.2 um between bottom plates (capm.2b) and 1.34 um from a MIM to unrelated third metal (capm.11). The halves moved out to 3.55 um from the axis, and the cm1 riser moved from x = 6.8 to 9.0 um, clear of the right half's third metal and with less coupling to d1p (1.2 fF against 1.9 fF at 7.2 um).
