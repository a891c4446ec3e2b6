* offset loop opened at the sink: the current it returns against a current into the input
.include header.spice
.include cells.spice
.include core.sp
.include fixtures.sp
.param gain=78 ambient=30u fast=0

vdd vdd 0 {vdd}
vpd pd 0 0
xref iref 0 iref_source
xcode g3 g2 g1 g0 gb3 gb2 gb1 gb0 vdd 0 gain_code gain={gain}
vfast fast 0 {fast*vdd}

xpd in vpd pj 0 photodiode
iph vpd pj dc {ambient} ac 1
xcore in vpd outp outn outp outn cm cm sko data hi lo ready g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd vdd 0 botar_core
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

* sink: closed at dc, its ac current returned through vsink
lsink in sko 1e6
csink sko ssink 1
vsink ssink 0 dc 0 ac 0

.control
save v(outp) v(outn) v(xcore.s1p) v(xcore.s1n) v(xcore.xaoc.vint) i(vsink) i(lsink) v(fast)
op
let vfast_v = v(fast)
let vint_v = v(xcore.xaoc.vint)
let sink_a = i(lsink)
let pedestal_a = @m.xcore.xaoc.xped0.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xaoc.xped1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xaoc.xped2.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xaoc.xped3.msky130_fd_pr__nfet_01v8[id]
let c_int_f = @c.xcore.xaoc.xcint.c1[capacitance]
print vint_v sink_a pedestal_a c_int_f
ac lin 1 1e5 1e5
print v(outp,outn) v(xcore.s1p,xcore.s1n) v(xcore.xaoc.vint) i(vsink)

* sink current against integrator voltage, traced by the ambient light it balances; slow mode only,
* since the fast mode's sink is the same device
if op1.vfast_v lt 0.5
  dc iph 0 180u 20u
  wrdata sink_range.txt v(xcore.xaoc.vint) i(lsink)
end
.endc
.end
