.subckt slicer inp inn s1p s1n data ib pd vdd vss

* bias and power-down
xib_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib_off ib pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdb_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdb_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1, sensed by the offset loop
* the cascodes, gates on vdd, keep the swing that the later stages put on s1p and s1n off the tia outputs
* The loop nulls this pair's offset at s1, so it stays across the tia outputs and turns supply ripple
* into a differential error there; four times the first cut's area halves it.
xin1_p cas1_n inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt keeps the tail saturated at 1.0 V input common mode
xin1_n cas1_p inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcas1_p s1n vdd cas1_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas1_n s1p vdd cas1_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload1_p vdd s1p vss sky130_fd_pr__res_high_po w=0.69 l=5.1 $ gain about 4, as the offset loop assumes
xload1_n vdd s1n vss sky130_fd_pr__res_high_po w=0.69 l=5.1
cw_s1p s1p vss 5f
cw_s1n s1n vss 5f

* stage 2
xin2_p second_n s1p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2_n second_p s1n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload2_p vdd second_p vss sky130_fd_pr__res_high_po w=0.69 l=7.366
xload2_n vdd second_n vss sky130_fd_pr__res_high_po w=0.69 l=7.366
cw_second_p second_p vss 5f
cw_second_n second_n vss 5f

* hysteresis: data pulls a further current from the stage-2 output that is already low
xhyst_p second_n data_pre hyst vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_n second_p data_b hyst vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_tail hyst ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA, about 3 mV on outp minus outn

* stage 3
xin3_p third_n second_p tail3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin3_n third_p second_n tail3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload3_p vdd third_p vss sky130_fd_pr__res_high_po w=0.69 l=7.366
xload3_n vdd third_n vss sky130_fd_pr__res_high_po w=0.69 l=7.366
cw_third_p third_p vss 5f
cw_third_n third_n vss 5f

* differential to cmos
* The pmos devices are pfet_01v8 at l=0.25, because lvt or minimum-length pmos leaks microamperes at ff_hot in power-down.
xconv_in_p conv_a third_p conv_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xconv_in_n conv_b third_n conv_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xconv_tail conv_tail ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xconv_diode_a conv_a conv_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xconv_diode_b conv_b conv_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xconv_up data_b conv_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xconv_cross conv_mirror conv_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xconv_mirror_diode conv_mirror conv_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconv_down data_b conv_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconv_a_off conv_a pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xconv_b_off conv_b pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xconv_mirror_off conv_mirror pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdata_b_off data_b pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
xinv_p data_pre data_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_n data_pre data_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf data_pre vss vss vdd vdd data sky130_fd_sc_hd__buf_2

.ends slicer
