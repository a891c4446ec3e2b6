* closed-loop transimpedance of the receiver, the reference for the model's bandwidth
.include header.spice
.include cells.spice
.include core.sp
.include fixtures.sp
.param gain=78 ambient=30u

vdd vdd 0 {vdd}
vpd pd 0 0
xref iref 0 iref_source
xcode g3 g2 g1 g0 gb3 gb2 gb1 gb0 vdd 0 gain_code gain={gain}
vfast fast 0 0

xpd in vpd pj 0 photodiode
iph vpd pj dc {ambient} ac 1
xcore in vpd outp outn outp outn cm cm in data hi lo ready g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd vdd 0 botar_core
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

.control
save v(outp) v(outn)
op
ac dec 40 1e3 2e9
wrdata closed_loop_ac.txt v(outp,outn)
.endc
.end
