* supply rejection: ripple on vdd to the differential output at 78 dBohm
.include ../spice/botar_analog.sp
.include fixtures.sp
.param gain=78 ambient=0

vdd vdd 0 dc {vdd} ac 1
vpd pd 0 0
xref iref 0 iref_source
xcode g3 g2 g1 g0 gb3 gb2 gb1 gb0 vdd 0 gain_code gain={gain}
vfast fast 0 0
xpd in vpd pj 0 photodiode
iph vpd pj dc {ambient}
xdut in vpd outp outn data hi lo ready g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd vdd 0 botar_analog
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

* the common-mode ripple at the outputs and inputs and the vpd ripple are printed in dB below the
* supply ripple, because the dummy input turns input common mode into a differential error
.control
save v(outp) v(outn) v(in) v(xdut.xcore.inn) v(vpd)
op
ac dec 40 1e6 1e8
let ripple = vm(outp,outn)
wrdata psrr.dat ripple
* the sweep is the band, so the measure takes every point: with to=1e8 it leaves out the 100 MHz point
meas ac worst max ripple
let psrr_db = -20*log10(worst)
let ocm_down = -db((v(outp)+v(outn))/2)
let icm_down = -db((v(in)+v(xdut.xcore.inn))/2)
let vpd_down = -db(v(vpd))
meas ac ocm_down_30mhz_db find ocm_down at=30e6
meas ac ocm_down_100mhz_db find ocm_down at=100e6
meas ac icm_down_100mhz_db find icm_down at=100e6
meas ac vpd_down_100mhz_db find vpd_down at=100e6
print psrr_db
.endc
.end
