* decision threshold on outp minus outn at 78 dBohm: the offset loop nulls the receiver at its operating
* point, then lsink holds the sink current while a slow ramp of light finds both trips of the slicer
.include ../spice/botar_core.sp
.include fixtures.sp
.param ambient=30u span=2u
.csparam vsupply={vdd}
.options abstol=1e-10

vdd vdd 0 {vdd}
vpd pd 0 0
xref iref 0 iref_source
xcode g3 g2 g1 g0 gb3 gb2 gb1 gb0 vdd 0 gain_code gain=78
vfast fast 0 0

* light: ambient, then down to -span, up to +span and back, 1 us each way (about 32 mV/us on outp minus outn)
vramp ramp 0 pwl(0 0 50n 0 250n -1 1.25u 1 2.25u -1)
bph vpd pj i={ambient} + {span}*v(ramp)
iac vpd pj dc 0 ac 1
xpd in vpd pj 0 photodiode
xcore in vpd outp outn outp outn cm cm sko data hi lo ready g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd vdd 0 botar_core
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

* the sink through 1 MH: a short at the operating point, a constant current over the 2 us ramp
lsink in sko 1e6

* the trips are read 3 ns before each data edge, as in the hysteresis bench; s1 at the same instants
* splits the threshold into the loop's residual at s1 and the trip of the stages behind it
.control
save v(outp) v(outn) v(xcore.s1p) v(xcore.s1n) v(data)
op
let vd0 = v(outp) - v(outn)
let s10 = v(xcore.s1p) - v(xcore.s1n)
ac lin 1 10e6 10e6
let slicer_gain = mag(v(xcore.s1p) - v(xcore.s1n))/mag(v(outp) - v(outn))
tran 1n 2.3u 0 2n
let vd = v(outp) - v(outn)
let s1 = v(xcore.s1p) - v(xcore.s1n)
meas tran t_rise when v(data)=vsupply/2 rise=1 from=250n
meas tran t_fall when v(data)=vsupply/2 fall=1 from=1.25u
let t_rise_read = t_rise - 3n
let t_fall_read = t_fall - 3n
meas tran v_rise find vd at=$&t_rise_read
meas tran v_fall find vd at=$&t_fall_read
meas tran s1_rise find s1 at=$&t_rise_read
meas tran s1_fall find s1 at=$&t_fall_read
let hyst_mv = (v_rise - v_fall)*1e3
let trip_centre_mv = ((v_rise + v_fall)/2 - op1.vd0)*1e3
let residual_mv = op1.s10/ac1.slicer_gain*1e3
let behind_mv = (s1_rise + s1_fall)/2/ac1.slicer_gain*1e3
print hyst_mv trip_centre_mv residual_mv behind_mv
.endc
.end
