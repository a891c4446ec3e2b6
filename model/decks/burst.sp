* the offset loop removing the light's own average: prbs7 light from 0.2 us at 78 dBohm with 30 uA ambient,
* the loop in slow mode from its dark operating point
.include header.spice
.include cells.spice
.include core.sp
.include fixtures.sp
.include burst_pattern.sp
.param ambient=30u amplitude=1.5u

vdd vdd 0 {vdd}
vpd pd 0 0
xref iref 0 iref_source
xcode g3 g2 g1 g0 gb3 gb2 gb1 gb0 vdd 0 gain_code gain=78
vfast fast 0 0

xpat pat 0 burst_pattern
bph vpd pj i={ambient} + {amplitude}*v(pat)
xpd in vpd pj 0 photodiode
xcore in vpd outp outn outp outn cm cm in data hi lo ready g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd vdd 0 botar_core
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

* a 2 ns step bound: the light's breakpoints and the step control resolve the edges
.control
save v(outp) v(outn)
tran 1n 2.4u 0 2n
let vd = v(outp) - v(outn)
wrdata burst.txt vd
.endc
.end
