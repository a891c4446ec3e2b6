.subckt tia inp inn outp outn fbp fbn ocm vcmfb vpd gb3 gb2 gb1 gb0 ib pd vdd vss

* bias and power-down
xinp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmpd ib pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2
* the pmos source gates must ride on vdd up to 100 MHz, since their mismatch turns any lag into a differential error
xcpb vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbu pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inputs and outputs held low so that no node floats, whatever light falls in power-down;
* the tail is left free, because the lvt pair leaks 0.8 uA at ff_hot into a grounded tail
xmpi1 inp pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpi2 inn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpo1 outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpo2 outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpu1 d1p pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpu2 d1n pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* stage 1: lvt pair keeps its tail saturated with the input common mode 0.22 V low
xm1 d1n inp t1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
xm2 d1p inn t1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
* 1.2 mA
xm5 t1 ib vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
* the pmos sources give a little more than the pair takes, and the surplus leaves through cm1,
* so the output common mode of stage 1 is referred to vss and supply ripple stays off the stage-2 tails
* They run at half the current density of the first cut, so they stay well out of triode at ss_hot:
* near triode their ripple current through gds depends on the drain voltage, and the offset that the
* loop leaves across d1p and d1n made it differential.
xm3b d1n pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=40 ad=69.6 as=71.34 pd=491.6 ps=503.9
xm4b d1p pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=40 ad=69.6 as=71.34 pd=491.6 ps=503.9
* 560 ohm each, the impedance of the diode loads of the first cut, so stage 1 keeps its gain
xrl1 d1n cm1 vss sky130_fd_pr__res_high_po w=5.73 l=8.6
xrl2 d1p cm1 vss sky130_fd_pr__res_high_po w=5.73 l=8.6
* switches under the follower and its gate diode, because stage 1 sits at vdd in power-down
xmcf cm1 vgf cf vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xmcs cf pdb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* follower gate: an nmos diode under a pmos diode at 0.8 uA puts cm1 near 1.24 V, which leaves the
* pmos sources 0.4 V at ss_hot
xmgi vga pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgp vga vgf vgf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgn vgf vgf gs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgs gs pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgf vgf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmgu vgf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* sets the dominant amplifier pole; two halves with their plates crossed, so that d1p and d1n
* each carry one bottom plate
xcc1 d1p d1n sky130_fd_pr__cap_mim_m3_1 w=4 l=12.5
xcc2 d1n d1p sky130_fd_pr__cap_mim_m3_1 w=4 l=12.5

* stage 2: split tails with rs2 set the transconductance so the gain follows ri;
* lvt pair leaves the tails 0.2 V more at ss_cold
xm6 outp d1n s2p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xm7 outn d1p s2n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
* the common-mode loop sets the tails, which are referred to vss, so supply ripple stays out of the output common mode
xm8 s2p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm9 s2n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrs2 s2p s2n vss sky130_fd_pr__res_high_po w=2.85 l=8
* degenerated loads at a fixed 0.48 mA, gate held on vdd by the replica below;
* standard vt, since lvt leaks 30 uA in power-down at ff_hot
xm10 outp vbp sp vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xm11 outn vbp sn vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xrd1 vdd sp vss sky130_fd_pr__res_high_po w=5.73 l=4
xrd2 vdd sn vss sky130_fd_pr__res_high_po w=5.73 l=4
* fast local common-mode path from the ri centre tap to the tail gates
xccm ocm vcmfb sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* load bias: a sixth of one load with six times its degeneration, at 80 uA
xmrn vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrp vbp vbp sr0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrr1 vdd sr1 vss sky130_fd_pr__res_high_po w=5.73 l=4
xrr2 sr1 sr2 vss sky130_fd_pr__res_high_po w=5.73 l=4
xrr3 sr2 sr3 vss sky130_fd_pr__res_high_po w=5.73 l=4
xrr4 sr3 sr4 vss sky130_fd_pr__res_high_po w=5.73 l=4
xrr5 sr4 sr5 vss sky130_fd_pr__res_high_po w=5.73 l=4
xrr6 sr5 sr0 vss sky130_fd_pr__res_high_po w=5.73 l=4
* about 3 pF to vdd keeps the load gates on the supply above the replica's own corner
xcbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbv vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch wells sit on the filtered photodiode bias, because on vdd their junctions were the
* largest path for supply ripple into the inputs and the common-mode node

* ri strings, tapped at 2, 4, 7 and 13 units; the switch joins the tap to the common-mode node
xria1 outp ra1 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xria2 ra1 ra2 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xria3 ra2 ra3 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xria4 ra3 ra4 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xria5 ra4 ra5 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xria6 ra5 ra6 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xria7 ra6 ra7 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xria8 ra7 ra8 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xria9 ra8 ra9 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xria10 ra9 ra10 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xria11 ra10 ra11 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xria12 ra11 ra12 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xria13 ra12 ra13 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib1 outn rb1 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib2 rb1 rb2 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib3 rb2 rb3 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib4 rb3 rb4 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib5 rb4 rb5 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib6 rb5 rb6 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib7 rb6 rb7 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib8 rb7 rb8 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib9 rb8 rb9 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib10 rb9 rb10 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib11 rb10 rb11 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib12 rb11 rb12 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrib13 rb12 rb13 vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xsa3 ra13 gb3 ocm vpd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsa2 ra7 gb2 ocm vpd sky130_fd_pr__pfet_01v8_lvt w=27 l=0.35 nf=4 ad=3.915 as=5.872 pd=28.16 ps=42.24
xsa1 ra4 gb1 ocm vpd sky130_fd_pr__pfet_01v8_lvt w=49 l=0.35 nf=6 ad=7.105 as=9.473 pd=50.74 ps=67.65
xsa0 ra2 gb0 ocm vpd sky130_fd_pr__pfet_01v8_lvt w=66 l=0.35 nf=8 ad=9.57 as=11.962 pd=68.32 ps=85.4
xsb3 rb13 gb3 ocm vpd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb2 rb7 gb2 ocm vpd sky130_fd_pr__pfet_01v8_lvt w=27 l=0.35 nf=4 ad=3.915 as=5.872 pd=28.16 ps=42.24
xsb1 rb4 gb1 ocm vpd sky130_fd_pr__pfet_01v8_lvt w=49 l=0.35 nf=6 ad=7.105 as=9.473 pd=50.74 ps=67.65
xsb0 rb2 gb0 ocm vpd sky130_fd_pr__pfet_01v8_lvt w=66 l=0.35 nf=8 ad=9.57 as=11.962 pd=68.32 ps=85.4

* rf strings, tapped at 5, 8, 14 and 25 units; each switch is about a tenth of its rf
xrfa1 fbn fa1 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa2 fa1 fa2 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa3 fa2 fa3 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa4 fa3 fa4 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa5 fa4 fa5 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa6 fa5 fa6 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa7 fa6 fa7 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa8 fa7 fa8 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa9 fa8 fa9 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa10 fa9 fa10 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa11 fa10 fa11 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa12 fa11 fa12 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa13 fa12 fa13 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa14 fa13 fa14 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa15 fa14 fa15 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa16 fa15 fa16 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa17 fa16 fa17 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa18 fa17 fa18 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa19 fa18 fa19 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa20 fa19 fa20 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa21 fa20 fa21 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa22 fa21 fa22 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa23 fa22 fa23 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa24 fa23 fa24 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfa25 fa24 fa25 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb1 fbp fb1 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb2 fb1 fb2 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb3 fb2 fb3 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb4 fb3 fb4 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb5 fb4 fb5 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb6 fb5 fb6 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb7 fb6 fb7 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb8 fb7 fb8 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb9 fb8 fb9 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb10 fb9 fb10 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb11 fb10 fb11 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb12 fb11 fb12 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb13 fb12 fb13 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb14 fb13 fb14 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb15 fb14 fb15 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb16 fb15 fb16 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb17 fb16 fb17 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb18 fb17 fb18 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb19 fb18 fb19 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb20 fb19 fb20 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb21 fb20 fb21 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb22 fb21 fb22 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb23 fb22 fb23 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb24 fb23 fb24 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xrfb25 fb24 fb25 vss sky130_fd_pr__res_high_po w=2.85 l=1.43
xfa3 inp gb3 fa25 vpd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfa2 inp gb2 fa14 vpd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xfa1 inp gb1 fa8 vpd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xfa0 inp gb0 fa5 vpd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xfb3 inn gb3 fb25 vpd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfb2 inn gb2 fb14 vpd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xfb1 inn gb1 fb8 vpd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xfb0 inn gb0 fb5 vpd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* input dummy: photodiode junction to vpd and pad replica to vss
xcd inn vpd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcpad inn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends tia
