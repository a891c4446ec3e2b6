BOTAR window comparator delay for a single bit just above threshold
.include ../spice/window.sp
.include ../spice/bias.sp
.include fixtures.sp

.param swing=0.8

* supplies
vsupply vdd 0 {vdd}
vpower_down pd 0 0

xref iref 0 iref_source

* bias block
xbias vdd 0 pd iref vpd vref ready ib_tia ib_cmfb ib_aoc ib_slc ib_wh ib_wl ith_h ith_l bias
xtia_load ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmfb_load ib_cmfb ib_cmfb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaoc_load ib_aoc ib_aoc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslc_load ib_slc ib_slc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* differential drive: a slow ramp of both signs for the thresholds, then one 10 ns bit
* The bit amplitude is set from the measured threshold before each bit run.
vramp_gain ramp_gain 0 1
vramp ramp 0 pwl(0 0 1u 0 4u {swing/2} 10u {-swing/2})
vbit_amplitude bit_amplitude 0 0
vbit bit 0 pwl(0 0 10n 0 11n 1 20n 1 21n 0)
bdrive drive 0 v=v(ramp_gain)*v(ramp) + v(bit_amplitude)*v(bit)
bsource_p source_p 0 v=1.1 + v(drive)/2
bsource_n source_n 0 v=1.1 - v(drive)/2

* TIA output as a single pole at 70 MHz, with the comparator inputs
rsource_p source_p outp 1k
csource_p outp 0 2.2p
rsource_n source_n outn 1k
csource_n outn 0 2.2p

* high and low thresholds, each flag loaded by one logic input
xhigh outp outn flag_high ib_wh ith_h pd vdd 0 window
xlow outp outn flag_low ib_wl ith_l pd vdd 0 window
xhigh_load flag_high 0 0 vdd vdd high_sync sky130_fd_sc_hd__buf_1
xlow_load flag_low 0 0 vdd vdd low_sync sky130_fd_sc_hd__buf_1

* input difference in volts, both signs, and the levels it is measured against
eprobe_pos vid_pos 0 outp outn 1
eprobe_neg vid_neg 0 outn outp 1
bhalf half 0 v=v(vdd)/2
vthreshold threshold 0 0

* Each bit run measures from the input crossing the threshold. The margin is the time from the flag
* rising to the input falling back below the threshold, and a flag that never rises counts as
* rising at the end of the run. The flag time is the first time point above half the supply, read to
* the bit runs' 20 ps step. The ramp run ends at the ramp's negative peak, past which no threshold is
* crossed.
.control
save v(vid_pos) v(vid_neg) v(flag_high) v(flag_low) v(half) v(threshold)
tran 5n 10u
meas tran vth_hi_pos find v(vid_pos) when v(flag_high)=v(half) rise=1 td=1u
meas tran vth_hi_neg find v(vid_neg) when v(flag_high)=v(half) rise=1 td=4u
meas tran vth_lo_pos find v(vid_pos) when v(flag_low)=v(half) rise=1 td=1u
meas tran vth_lo_neg find v(vid_neg) when v(flag_low)=v(half) rise=1 td=4u
let vth_lo_pos_mv = vth_lo_pos*1e3
let vth_lo_neg_mv = vth_lo_neg*1e3
let vth_hi_pos_mv = vth_hi_pos*1e3
let vth_hi_neg_mv = vth_hi_neg*1e3
print vth_lo_pos_mv vth_lo_neg_mv vth_hi_pos_mv vth_hi_neg_mv
alter vramp_gain dc = 0

* bits a quarter above each threshold, as a signal 25% over it reaches the comparator
let bit_lo_pos = 1.25*vth_lo_pos
let bit_lo_neg = -1.25*vth_lo_neg
let bit_hi_pos = 1.25*vth_hi_pos
let bit_hi_neg = -1.25*vth_hi_neg

* low flag, positive bit
alter vthreshold dc = tran1.vth_lo_pos
alter vbit_amplitude dc = tran1.bit_lo_pos
tran 10p 40n 0 20p
meas tran t_up_lo_pos when v(vid_pos)=v(threshold) rise=1
meas tran t_down_lo_pos when v(vid_pos)=v(threshold) fall=1
let above = v(flag_low) gt v(half)
let t_flag = vecmin(time*above + (1 - above)*40n)
let margin_lo_pos_ns = (t_down_lo_pos - t_flag)*1e9
let delay_lo_pos_ns = (t_flag - t_up_lo_pos)*1e9
let fired_lo_pos = t_flag lt 40n
print margin_lo_pos_ns delay_lo_pos_ns

* low flag, negative bit
alter vthreshold dc = tran1.vth_lo_neg
alter vbit_amplitude dc = tran1.bit_lo_neg
tran 10p 40n 0 20p
meas tran t_up_lo_neg when v(vid_neg)=v(threshold) rise=1
meas tran t_down_lo_neg when v(vid_neg)=v(threshold) fall=1
let above = v(flag_low) gt v(half)
let t_flag = vecmin(time*above + (1 - above)*40n)
let margin_lo_neg_ns = (t_down_lo_neg - t_flag)*1e9
let delay_lo_neg_ns = (t_flag - t_up_lo_neg)*1e9
let fired_lo_neg = t_flag lt 40n
print margin_lo_neg_ns delay_lo_neg_ns

* high flag, positive bit
alter vthreshold dc = tran1.vth_hi_pos
alter vbit_amplitude dc = tran1.bit_hi_pos
tran 10p 40n 0 20p
meas tran t_up_hi_pos when v(vid_pos)=v(threshold) rise=1
meas tran t_down_hi_pos when v(vid_pos)=v(threshold) fall=1
let above = v(flag_high) gt v(half)
let t_flag = vecmin(time*above + (1 - above)*40n)
let margin_hi_pos_ns = (t_down_hi_pos - t_flag)*1e9
let delay_hi_pos_ns = (t_flag - t_up_hi_pos)*1e9
let fired_hi_pos = t_flag lt 40n
print margin_hi_pos_ns delay_hi_pos_ns

* high flag, negative bit
alter vthreshold dc = tran1.vth_hi_neg
alter vbit_amplitude dc = tran1.bit_hi_neg
tran 10p 40n 0 20p
meas tran t_up_hi_neg when v(vid_neg)=v(threshold) rise=1
meas tran t_down_hi_neg when v(vid_neg)=v(threshold) fall=1
let above = v(flag_high) gt v(half)
let t_flag = vecmin(time*above + (1 - above)*40n)
let margin_hi_neg_ns = (t_down_hi_neg - t_flag)*1e9
let delay_hi_neg_ns = (t_flag - t_up_hi_neg)*1e9
let fired_hi_neg = t_flag lt 40n
print margin_hi_neg_ns delay_hi_neg_ns

* worst of both signs
let fired_lo = tran2.fired_lo_pos*tran3.fired_lo_neg
let fired_hi = tran4.fired_hi_pos*tran5.fired_hi_neg
let margin_lo_ns = tran2.margin_lo_pos_ns
if tran3.margin_lo_neg_ns < margin_lo_ns
  let margin_lo_ns = tran3.margin_lo_neg_ns
end
let margin_hi_ns = tran4.margin_hi_pos_ns
if tran5.margin_hi_neg_ns < margin_hi_ns
  let margin_hi_ns = tran5.margin_hi_neg_ns
end
print fired_lo fired_hi margin_lo_ns margin_hi_ns
.endc

.end
