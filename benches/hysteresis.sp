* slicer hysteresis referred to outp minus outn: a slow ramp of light up and back down through the tia
.include receiver_open.sp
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

xdut in vpd outp outn data g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd pd vdd 0 receiver_open
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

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
