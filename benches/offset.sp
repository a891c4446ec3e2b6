* offset loop in the dark and at 30 uA: integrator level and the residual it leaves at the slicer
.include ../spice/botar_analog.sp
.include fixtures.sp
.param gain=78 ambient=0

vdd vdd 0 {vdd}
vpd pd 0 0
xref iref 0 iref_source
xcode g3 g2 g1 g0 gb3 gb2 gb1 gb0 vdd 0 gain_code gain={gain}
vfast fast 0 0
xpd in vpd pj 0 photodiode
iph vpd pj dc {ambient} ac 1
xdut in vpd outp outn data hi lo ready g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd vdd 0 botar_analog
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

* the residual is referred to outp - outn through the slicer's first-stage gain, taken at 10 MHz,
* far above the loop's corner and far below the slicer's own
.control
save v(outp) v(outn) v(xdut.xcore.s1p) v(xdut.xcore.s1n) v(xdut.xcore.xaoc.vint)
op
let vint_v = v(xdut.xcore.xaoc.vint)
let s1_mv = (v(xdut.xcore.s1p) - v(xdut.xcore.s1n))*1e3
let out_mv = (v(outp) - v(outn))*1e3
print vint_v s1_mv out_mv
ac lin 1 10e6 10e6
let slicer_gain = mag(v(xdut.xcore.s1p) - v(xdut.xcore.s1n))/mag(v(outp) - v(outn))
let residual_mv = op1.s1_mv/slicer_gain
print slicer_gain residual_mv
.endc
.end
