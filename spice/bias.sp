.subckt bias vdd vss pd iref vpd vref ready ib_tia ib_cmfb ib_aoc ib_slc ib_wh ib_wl ith_h ith_l

* power-down buffers
xpdb_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdb_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdd_n pdd pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdd_p pdd pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference input, 4 uA nmos unit
xiref_sw iref pdb ngate vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref3 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref4 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref5 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xngate_off ngate pdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_ngate ngate vss 20f

* legs
xleg_ib1 pgate_ib ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg_ib2 pgate_ib ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg_ib3 pgate_ib ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg_ib4 pgate_ib ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg_ib5 pgate_ib ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg_ith1 pgate_ith ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg_ith2 pgate_ith ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg_ith3 pgate_ith ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg_ith4 pgate_ith ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ib mirror, 10 uA unit
xdiode_ib1 pgate_ib pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ib2 pgate_ib pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpgate_ib_off pgate_ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_pgate_ib pgate_ib vss 20f
xtia1 ib_tia pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtia2 ib_tia pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtia3 ib_tia pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtia4 ib_tia pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcmfb ib_cmfb pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xaoc ib_aoc pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xslc1 ib_slc pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xslc2 ib_slc pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xslc3 ib_slc pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xslc4 ib_slc pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xwh ib_wh pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xwl ib_wl pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ith mirror, 1 uA unit
* both thresholds use the same unit device so that their ratio is set by the counts 25 and 8
xdiode_ith1 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith2 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith3 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith4 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith5 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith6 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith7 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith8 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith9 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith10 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith11 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith12 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith13 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith14 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith15 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ith16 pgate_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgate_ith_off pgate_ith pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_pgate_ith pgate_ith vss 20f
xith_h1 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h2 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h3 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h4 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h5 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h6 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h7 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h8 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h9 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h10 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h11 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h12 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h13 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h14 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h15 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h16 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h17 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h18 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h19 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h20 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h21 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h22 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h23 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h24 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_h25 ith_h pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_l1 ith_l pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_l2 ith_l pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_l3 ith_l pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_l4 ith_l pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_l5 ith_l pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_l6 ith_l pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_l7 ith_l pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xith_l8 ith_l pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode reference
* vref = vgs + 0.4 (vdd - vgs), where vgs is an lvt replica of the TIA input pair near its current density:
* it rises with the pair's gate-source voltage at the slow cold corners and keeps the stage-2 loads
* their headroom at the low supply, whatever the resistor corner
xvref_sw vref_top pdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrref1 vref_top vref_r1 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref2 vref_r1 vref_r2 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref3 vref_r2 vref_r3 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref4 vref_r3 vref_r4 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref5 vref_r4 vref_r5 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref6 vref_r5 vref_r6 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref7 vref_r6 vref_r7 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref8 vref_r7 vref_r8 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref9 vref_r8 vref_r9 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref10 vref_r9 vref_r10 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref11 vref_r10 vref_r11 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref12 vref_r11 vref_r12 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref13 vref_r12 vref_r13 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref14 vref_r13 vref_r14 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref15 vref_r14 vref vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref16 vref vref_s2 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref17 vref_s2 vref_s3 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref18 vref_s3 vref_s4 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref19 vref_s4 vref_s5 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref20 vref_s5 vref_s6 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref21 vref_s6 vref_s7 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref22 vref_s7 vref_s8 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref23 vref_s8 vref_s9 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref24 vref_s9 vref_s10 vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xrref25 vref_s10 vref_base vss sky130_fd_pr__res_high_po w=1.41 l=21.33
xvref_rep vref_base vref_base vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xvref_off vref pdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_vref_r3 vref_r3 vss 10f

* ready
* each replica trips when its mirror gives 80% of the nominal current against a fixed nmos sink
xrep_ib sense_ib pgate_ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsink_ib1 sense_ib ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_ib2 sense_ib ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_ib_off sense_ib pdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrep_ith1 sense_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_ith2 sense_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_ith3 sense_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_ith4 sense_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_ith5 sense_ith pgate_ith vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_ith sense_ith ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_ith_off sense_ith pdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_n1 readyb sense_ib nand_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n2 nand_s1 sense_ith nand_s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n3 nand_s2 pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p1 readyb sense_ib vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_p2 readyb sense_ith vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_p3 readyb pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* schmitt trigger, because the sense nodes cross slowly
xtrig_p1 trig_ps readyb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrig_p2 ready_pre readyb trig_ps vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrig_p3 trig_ps ready_pre vss vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrig_n1 trig_ns readyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrig_n2 ready_pre readyb trig_ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrig_n3 trig_ns ready_pre vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xready_mid_n ready_mid ready_pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xready_mid_p ready_mid ready_pre vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_n ready ready_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_p ready ready_mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* photodiode bias filter
* two sections of 0.45 kohm keep the drop under 0.3 V at ss_hot; about 200 pF split 2:3 sets the corner
* near 1 MHz and puts vpd more than 50 dB down at 100 MHz
xvpd_sw1 filter_top pdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ hvt for leakage at ff_hot
xvpd_sw2 filter_top pdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvpd_sw3 filter_top pdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvpd_sw4 filter_top pdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvpd_sw5 filter_top pdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvpd_sw6 filter_top pdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvpd_sw7 filter_top pdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvpd_sw8 filter_top pdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrvpd1 filter_top vpd_mid vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrvpd2 vpd_mid vpd vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xcvpd1 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd2 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd3 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd4 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd5 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd6 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd7 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd8 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd9 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd10 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd11 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd12 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd13 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd14 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd15 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd16 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd17 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd18 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd19 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd20 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd21 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd22 vss vpd_mid vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd23 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd24 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd25 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd26 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd27 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd28 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd29 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd30 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd31 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd32 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd33 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd34 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd35 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd36 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd37 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd38 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd39 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd40 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd41 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd42 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd43 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd44 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd45 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd46 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd47 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd48 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd49 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd50 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd51 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd52 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd53 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcvpd54 vss vpd vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.6 ps=100.6
xvpd_off vpd pdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vpd fast charge
* a pmos charges vpd directly after wake until vpd first passes a tap about 0.15 V below vdd.
* the latch then holds it off until the next power-down, and the comparator is switched off so
* that photocurrent swings on vpd never reach ngate.
xcmp_tail cmp_tail ngate cmp_en vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_sw cmp_en boost_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmp_in cmp_out vpd cmp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_ref cmp_mirror vref_r3 cmp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_diode cmp_mirror cmp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_load cmp_out cmp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_hold cmp_out boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgain_sw_p gain_s boost_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain_p reached cmp_out gain_s vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain_n reached ngate gain_en vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgain_sw_n gain_en boost_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreached_off reached boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* held low until ready, because gain_p leaks before the sinks are biased
xreached_wait reached ready_mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlatch_a_p1 latch_a_s pdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_a_p2 charged charged_b latch_a_s vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_a_n1 charged pdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlatch_a_n2 charged charged_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlatch_b_p1 latch_b_s reached vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_b_p2 charged_b charged latch_b_s vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_b_n1 charged_b reached vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlatch_b_n2 charged_b charged vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_n1 boost_b pdb enable_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_n2 enable_s charged_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_p1 boost_b pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_p2 boost_b charged_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboost_on_n boost_on boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboost_on_p boost_on boost_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost1 vpd boost_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 3 mA peak
xboost2 vpd boost_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost3 vpd boost_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias
