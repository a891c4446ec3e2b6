* slicer kickback onto the tia outputs: one light pattern with the slicer running, then powered down
.include receiver_open.sp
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

xdut in vpd outp outn data g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd slice_pd vdd 0 receiver_open
xload data 0 0 vdd vdd dq sky130_fd_sc_hd__buf_1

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
