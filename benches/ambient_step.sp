* whole receiver on seeded prbs7 at 100 Mb/s while the ambient light steps from dark to 30 uA
.include ../spice/botar.sp
.include fixtures.sp
.include ambient_pattern.sp
.param ambient=30u amplitude=5u
* The post script takes the step at 5.5 us, 0.5 us into the link bench's counted bits. The run ends
* when a recovery of 5 us can still be shown by 127 error-free bits.
.param step=5.5u rise=50n
* tiny currents in the offset loop stall the step control at the default current tolerance
.options abstol=1e-10

vdd vdd 0 {vdd}
vpd pd 0 0
xref iref 0 iref_source
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 19n 40n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 100n 0 101n {vdd})
rrst rsts rstn 1k

* light: the pattern from 3 us, edges of 1 ns, on an ambient that rises in 50 ns
xpat pat 0 ambient_pattern
vamb amb 0 pwl(0 0 {step} 0 {step+rise} 1)
bph vpd pj i={ambient}*v(amb) + {amplitude}*v(pat)
xpd in vpd pj 0 photodiode
xdut in vpd outp outn data gain1 gain0 clk rstn iref pd vdd 0 botar
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

.control
save v(data) v(gain1) v(gain0) v(amb)
tran 0.5n 11.9u
wrdata ambient_step.dat v(data) v(gain1) v(gain0)
wrdata ambient.dat v(amb)
.endc
.end
