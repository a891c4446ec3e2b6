* whole receiver on seeded prbs7 at 100 Mb/s with ambient light
.include ../spice/botar.sp
.include fixtures.sp
.include link_pattern.sp
.param ambient=30u amplitude=450u
.csparam vsupply={vdd}
* tiny currents in power-down and in the offset loop stall the step control at the default current tolerance
.options abstol=1e-10

vdd vdd 0 {vdd}
vpd pd 0 0
xref iref 0 iref_source
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 19n 40n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 100n 0 101n {vdd})
rrst rsts rstn 1k

* light: ambient plus the pattern, edges of 1 ns
xpat pat 0 link_pattern
bph vpd pj i={ambient} + {amplitude}*v(pat)
xpd in vpd pj 0 photodiode
xdut in vpd outp outn data gain1 gain0 clk rstn iref pd vdd 0 botar
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

.control
save v(data) v(gain1) v(gain0) v(outp) v(outn) i(vdd)
tran 0.5n 6.4u
meas tran idd avg i(vdd) from=5u to=6.4u
let power_mw = -idd*vsupply*1e3
print power_mw
wrdata link.dat v(data) v(gain1) v(gain0)
let vd = v(outp) - v(outn)
wrdata eye.dat vd
.endc
.end
