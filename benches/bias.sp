* bias block start-up from power-down: reference, photodiode bias, ready and the offset loop's tail reference
.include ../spice/bias.sp
.include ../spice/aoc.sp
.include fixtures.sp
.param ambient=255u
.options abstol=1e-10

vsupply vdd 0 {vdd}
vpower_down pds 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
rpower_down pds pd 1k
xref iref 0 iref_source

xbias vdd 0 pd iref vpd vref ready ib_tia ib_cmfb ib_aoc ib_slc ib_wh ib_wl ith_h ith_l bias

* each output into a diode like the one in its block
vtia ib_tia tia_load 0
xtia_load tia_load tia_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_load ib_cmfb ib_cmfb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaoc s1 s1 sink pedestal vdd 0 0 0 0 ib_aoc pd vdd 0 aoc
vs1 s1 0 1.3
vsink sink 0 0.6
vpedestal pedestal 0 0.6
xslc_load ib_slc ib_slc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwh_load ib_wh ib_wh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl_load ib_wl ib_wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthh_load ith_h ith_h 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xthl_load ith_l ith_l 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* photodiode at the highest average photocurrent, 30 uA ambient and half of 450 uA
xpd vpd_anode vpd pj 0 photodiode
iph vpd pj dc {ambient}
vanode vpd_anode 0 1.1
xready_load ready 0 0 vdd vdd ready_buf sky130_fd_sc_hd__buf_1

.control
save v(vref) v(vpd) v(ready) i(vtia) v(vdd) @m.xaoc.xit1.msky130_fd_pr__nfet_01v8[id]
tran 2n 3u
let iunit = @m.xaoc.xit1.msky130_fd_pr__nfet_01v8[id]
meas tran aoc_unit avg iunit from=2.5u to=3u
let aoc_unit_na = aoc_unit*1e9
* 100 nA is two thirds of the lowest settled unit current over the corners
meas tran taoc when iunit=100n rise=1
let aoc_ref_us = (taoc - 0.2u)*1e6
print aoc_unit_na aoc_ref_us
meas tran vref_v avg v(vref) from=2.5u to=3u
meas tran vpd_v avg v(vpd) from=2.5u to=3u
meas tran vdd_v avg v(vdd) from=2.5u to=3u
meas tran itia avg i(vtia) from=2.5u to=3u
meas tran tready when v(ready)=0.9 rise=1
let vpd_drop_v = vdd_v - vpd_v
let itia_ua = itia*1e6
let ready_us = (tready - 0.2u)*1e6
print vref_v vpd_drop_v itia_ua ready_us
.endc
.end
