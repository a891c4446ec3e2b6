* whole receiver woken into live light: power-down released at 1 us, seeded prbs7 from 1.5 us, 30 uA ambient
.include ../spice/botar.sp
.include fixtures.sp
.include wake_light_pattern.sp
.param ambient=30u amplitude=450u stop=5.4u
.csparam tstop={stop}
* tiny currents in power-down and in the offset loop stall the step control at the default current tolerance
.options abstol=1e-10

vdd vdd 0 {vdd}
xref iref 0 iref_source
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 19n 40n)
rclk clks clk 50
vpwd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpwd pds pd 1k
vrst rsts 0 pwl(0 0 100n 0 101n {vdd})
rrst rsts rstn 1k

* the ambient is on through power-down, the pattern arrives during the 64-clock acquisition
xpat pat 0 wake_light_pattern
bph vpd pj i={ambient} + {amplitude}*v(pat)
xpd in vpd pj 0 photodiode
xdut in vpd outp outn data gain1 gain0 clk rstn iref pd vdd 0 botar
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

* the run ends 3.9 us after the light, enough for 127 bits after a settling of 2 us and its freeze
.control
save v(data) v(gain1) v(gain0)
tran 0.5n $&tstop
wrdata wake_light.dat v(data) v(gain1) v(gain0)
.endc
.end
