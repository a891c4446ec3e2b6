* slicer hysteresis referred to outp minus outn: a slow ramp of light up and back down through the tia
.include ../spice/bias.sp
.include ../spice/tia.sp
.include ../spice/cmfb.sp
.include ../spice/aoc.sp
.include ../spice/slicer.sp
.include ../spice/window.sp
.include fixtures.sp
.param ambient=30u span=2u
.csparam vsupply={vdd}
.options abstol=1e-10

vdd vdd 0 {vdd}
vpd pd 0 0
xref iref 0 iref_source
xcode g3 g2 g1 g0 gb3 gb2 gb1 gb0 vdd 0 gain_code gain=78
vfast fast 0 0

* light: ambient plus a ramp from -span to +span and back, 2 us each way (about 16 mV/us on outp minus outn)
vramp ramp 0 pwl(0 -1 100n -1 2.1u 1 4.1u -1)
bph vpd pj i={ambient} + {span}*v(ramp)
xpd in vpd pj 0 photodiode
isink in 0 dc {ambient}

* receiver blocks as in botar_core, offset loop held in power-down for its load on in and s1p, s1n
xbias vdd 0 pd iref vpd vref ready ib_tia ib_cmfb ib_aoc ib_slc ib_wh ib_wl ith_h ith_l bias
xtia in inn outp outn outp outn ocm cm vpd gb3 gb2 gb1 gb0 ib_tia pd vdd 0 tia
xcmfb ocm vref cm ib_cmfb pd vdd 0 cmfb
xaoc s1p s1n in inn g3 g2 g1 g0 fast ib_aoc vdd vdd 0 aoc
xslc outp outn s1p s1n data ib_slc pd vdd 0 slicer
xwhi outp outn hi ib_wh ith_h pd vdd 0 window
xwlo outp outn lo ib_wl ith_l pd vdd 0 window
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

cw_outp outp 0 20f
cw_outn outn 0 20f
cw_s1p s1p 0 10f
cw_s1n s1n 0 10f
cw_sko in 0 10f
cw_inn inn 0 5f
cw_ocm ocm 0 10f
cw_cmo cm 0 5f
cw_vref vref 0 10f
cw_ibt ib_tia 0 20f
cw_ibc ib_cmfb 0 20f
cw_iba ib_aoc 0 20f
cw_ibs ib_slc 0 20f
cw_ibh ib_wh 0 20f
cw_ibl ib_wl 0 20f
cw_ith ith_h 0 20f
cw_itl ith_l 0 20f

* each trip is read 3 ns before its data edge, ahead of the slicer's delay and its own kick
.control
save v(outp) v(outn) v(data)
tran 1n 4.2u
let vd = v(outp) - v(outn)
meas tran t_rise when v(data)=vsupply/2 rise=1
meas tran t_fall when v(data)=vsupply/2 fall=1 from=2.1u
let t_rise_read = t_rise - 3n
let t_fall_read = t_fall - 3n
meas tran v_rise find vd at=$&t_rise_read
meas tran v_fall find vd at=$&t_fall_read
let hyst_mv = (v_rise - v_fall)*1e3
let trip_centre_mv = (v_rise + v_fall)*500
print hyst_mv trip_centre_mv
.endc
.end
