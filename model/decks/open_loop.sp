* open-loop transimpedance amplifier: loop broken for ac at the feedback ports and at the sink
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
iph vpd pj dc {ambient} ac 0
xcore in vpd outp outn fbp fbn cm cm sko data hi lo ready g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd vdd 0 botar_core
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1
iloadp outp 0 dc 0 ac 0
iloadn outn 0 dc 0 ac 0

* feedback ports: closed at dc through the inductors, driven for ac through the capacitors
lfbp outp fbp 1e6
lfbn outn fbn 1e6
cfbp fbp sfbp 1
cfbn fbn sfbn 1
vfbp sfbp 0 dc 0 ac 0.5
vfbn sfbn 0 dc 0 ac 0.5 180

* sink: its ac current goes to ground through vsink, so the offset loop stays open
lsink in sko 1e6
csink sko ssink 1
vsink ssink 0 dc 0 ac 0
hsink isink 0 vsink 1

.control
save v(outp) v(outn) v(in) v(xcore.inn) v(fbp) v(fbn) i(vfbp) i(vfbn)
op
ac dec 20 1e3 1e9
wrdata open_loop_ac.txt v(outp,outn) v(in,xcore.inn) v(in) v(xcore.inn) v(fbp) v(fbn) i(vfbp) i(vfbn)
set filetype=ascii
save all
noise v(outp,outn) vfbp dec 10 1e3 1e8 1
setplot noise1
write open_loop_noise.raw
noise v(isink) vfbp dec 10 1e3 1e8 1
setplot noise3
write sink_noise.raw

* photocurrent into the input with the feedback ports held
alter vfbp ac = 0
alter vfbn ac = 0
alter iph ac = 1
ac dec 20 1e3 1e9
wrdata open_loop_current.txt v(outp,outn) v(in,xcore.inn) i(vfbp) i(vfbn)

* current drawn from the outputs with the feedback ports held
alter iph ac = 0
alter iloadp ac = 0.5
alter iloadn ac = -0.5
ac dec 20 1e3 1e9
wrdata open_loop_output.txt v(outp,outn)
.endc
.end
