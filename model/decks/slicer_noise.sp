* noise where the slicer decides: the receiver closed at 78 dBohm with 30 uA, at the output of the
* slicer's second stage, from 1 kHz to 10 GHz
.include header.spice
.include cells.spice
.include core.sp
.include fixtures.sp
.param ambient=30u

vdd vdd 0 {vdd}
vpd pd 0 0
xref iref 0 iref_source
xcode g3 g2 g1 g0 gb3 gb2 gb1 gb0 vdd 0 gain_code gain=78
vfast fast 0 0

xpd in vpd pj 0 photodiode
iph vpd pj dc {ambient} ac 1
xcore in vpd outp outn outp outn cm cm in data hi lo ready g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd vdd 0 botar_core
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

.control
save v(outp) v(outn) v(xcore.xslc.second_p) v(xcore.xslc.second_n)
op
ac dec 20 1e3 1e10
wrdata slicer_ac.txt v(outp,outn) v(xcore.xslc.second_p,xcore.xslc.second_n)
save all
noise v(xcore.xslc.second_p,xcore.xslc.second_n) iph dec 20 1e3 1e10
setplot noise1
wrdata slicer_noise.txt onoise_spectrum
.endc
.end
