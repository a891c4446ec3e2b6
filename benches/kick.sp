* slicer kickback onto the tia outputs: one light pattern with the slicer running, then powered down
.include ../spice/bias.sp
.include ../spice/tia.sp
.include ../spice/cmfb.sp
.include ../spice/aoc.sp
.include ../spice/slicer.sp
.include ../spice/window.sp
.include fixtures.sp
.param ambient=30u amplitude=5u
.csparam vsupply={vdd}
.options abstol=1e-10

vdd vdd 0 {vdd}
vpd pd 0 0
xref iref 0 iref_source
xcode g3 g2 g1 g0 gb3 gb2 gb1 gb0 vdd 0 gain_code gain=78
vfast fast 0 0

* slicer power-down, switched between the two runs
vslice_off slice_off 0 0
bslice_pd slice_pds 0 v=v(slice_off)*v(vdd)
rslice_pd slice_pds slice_pd 1k

* light: the first 64 bits of the link bench's prbs7 from 60 ns, edges of 1 ns; a bench sink takes out
* the ambient and half the amplitude, so both runs share one operating point with the threshold mid-swing
vpat pat 0 pwl(0 0 60n 0 61n 1 70n 1 71n 0 80n 0 81n 1 100n 1 101n 0 110n 0 111n 1 150n 1 151n 0 160n 0 161n 1 180n 1
+ 181n 0 210n 0 211n 1 230n 1 231n 0 240n 0 241n 1 250n 1 251n 0 270n 0 271n 1 280n 1 281n 0 290n 0 291n 1 320n 1
+ 321n 0 330n 0 331n 1 360n 1 361n 0 380n 0 381n 1 400n 1 401n 0 420n 0 421n 1 430n 1 431n 0 440n 0 441n 1 450n 1
+ 451n 0 460n 0 461n 1 470n 1 471n 0 480n 0 481n 1 550n 1 551n 0 610n 0 611n 1 620n 1 621n 0 670n 0 671n 1 690n 1
+ 691n 0)
bph vpd pj i={ambient} + {amplitude}*v(pat)
xpd in vpd pj 0 photodiode
isink in 0 dc {ambient + amplitude/2}

* receiver blocks as in botar_core, offset loop held in power-down for its load on in and s1p, s1n
xbias vdd 0 pd iref vpd vref ready ib_tia ib_cmfb ib_aoc ib_slc ib_wh ib_wl ith_h ith_l bias
xtia in inn outp outn outp outn ocm cm vpd gb3 gb2 gb1 gb0 ib_tia pd vdd 0 tia
xcmfb ocm vref cm ib_cmfb pd vdd 0 cmfb
xaoc s1p s1n in inn g3 g2 g1 g0 fast ib_aoc vdd vdd 0 aoc
xslc outp outn s1p s1n data ib_slc slice_pd vdd 0 slicer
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

* both runs are put on one time grid and subtracted
.control
save v(outp) v(outn) v(data)
tran 0.2n 720n
let high = v(data) gt vsupply/2
let count = length(high)
let data_edges = mean(abs(high[1,count-1] - high[0,count-2]))*(count-1)
print data_edges
let vd = v(outp) - v(outn)
linearize vd
set running = $curplot
alter vslice_off dc=1
tran 0.2n 720n
let vd = v(outp) - v(outn)
linearize vd
let kick_mv = vecmax(abs(vd - {$running}.vd))*1e3
print kick_mv
.endc
.end
