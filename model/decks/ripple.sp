* supply ripple into the receiver at 78 dBohm, then a common-mode current into its outputs
.include header.spice
.include cells.spice
.include core.sp
.include fixtures.sp
.param gain=78 ambient=30u

vdd vdd 0 dc {vdd} ac 1
vpd pd 0 0
xref iref 0 iref_source
xcode g3 g2 g1 g0 gb3 gb2 gb1 gb0 vdd 0 gain_code gain={gain}
vfast fast 0 0

xpd in vpd pj 0 photodiode
iph vpd pj dc {ambient}
xcore in vpd outp outn outp outn cm cm in data hi lo ready g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd vdd 0 botar_core
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0

.control
save v(outp) v(outn) v(in) v(xcore.inn)
op
ac dec 10 1e6 1e8
wrdata ripple_supply.txt v(in) v(xcore.inn) v(outp) v(outn)
alter vdd ac = 0
alter icmp ac = 1e-6
alter icmn ac = 1e-6
ac dec 10 1e6 1e8
wrdata ripple_common.txt v(outp) v(outn)
.endc
.end
