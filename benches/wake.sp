* wake-up from power-down at 78 dBohm; rstn_late=1 holds the logic reset 1 us past the power-down release
.include ../spice/botar.sp
.include fixtures.sp
.param ambient=30u rstn_late=0
.csparam vsupply={vdd}
* tiny currents in power-down stall the step control at the default current tolerance
.options abstol=1e-10

vdd vdd 0 {vdd}
xref iref 0 iref_source
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 19n 40n)
rclk clks clk 50
vpwd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpwd pds pd 1k
vrst rsts 0 pwl(0 {vdd*(1-rstn_late)} 2u {vdd*(1-rstn_late)} 2.001u {vdd})
rrst rsts rstn 1k

xpd in vpd pj 0 photodiode
iph vpd pj dc {ambient}
xdut in vpd outp outn data gain1 gain0 clk rstn iref pd vdd 0 botar
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

* the 64-clock acquisition ends by 3.8 us, by 4.7 us with rstn_late=1; the settled value is the mean
* of the last 1 us of an 8 us run, as icarus allows one transient a run
.control
save v(outp) v(outn) v(data) v(gain1) v(gain0)
tran 5n 8u
let vd = v(outp) - v(outn)
meas tran vfinal avg vd from=7u to=8u
let err = abs(vd - vfinal)
meas tran tlast when err=0.01 cross=last
let t_settle_us = (tlast - 1u)*1e6
print t_settle_us
wrdata wake.dat vd

* a dark receiver must hold data still once settled, counted from 6 us, 5 us after the release
let late = time ge 6u
let high = v(data) gt vsupply/2
let count = length(high)
let data_edges = mean(abs(high[1,count-1] - high[0,count-2])*late[1,count-1])*(count-1)
let settled_error_mv = vecmax(err*late)*1e3
print data_edges settled_error_mv

* a high flag may step the gain down in the acquisition, so the dark must give no step at all
let code = 2*(v(gain1) gt vsupply/2) + (v(gain0) gt vsupply/2)
let awake = time ge 0.5u
let gain_steps = mean((abs(code[1,count-1] - code[0,count-2]) gt 0)*awake[1,count-1])*(count-1)
print gain_steps
.endc
.end
