* receiver blocks wired as in botar_core, with the offset loop held in power-down for its load on
* in, s1p and s1n, and the slicer on a power-down pin of its own
.include ../spice/bias.sp
.include ../spice/tia.sp
.include ../spice/cmfb.sp
.include ../spice/aoc.sp
.include ../spice/slicer.sp
.include ../spice/window.sp

.subckt receiver_open in vpd outp outn data g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd slicer_pd vdd vss
xbias vdd vss pd iref vpd vref ready ib_tia ib_cmfb ib_aoc ib_slc ib_wh ib_wl ith_h ith_l bias
xtia in inn outp outn outp outn ocm cm vpd gb3 gb2 gb1 gb0 ib_tia pd vdd vss tia
xcmfb ocm vref cm ib_cmfb pd vdd vss cmfb
xaoc s1p s1n in inn g3 g2 g1 g0 fast ib_aoc vdd vdd vss aoc
xslc outp outn s1p s1n data ib_slc slicer_pd vdd vss slicer
xwhi outp outn hi ib_wh ith_h pd vdd vss window
xwlo outp outn lo ib_wl ith_l pd vdd vss window

cw_outp outp vss 20f
cw_outn outn vss 20f
cw_s1p s1p vss 10f
cw_s1n s1n vss 10f
cw_sko in vss 10f
cw_inn inn vss 5f
cw_ocm ocm vss 10f
cw_cmo cm vss 5f
cw_vref vref vss 10f
cw_ibt ib_tia vss 20f
cw_ibc ib_cmfb vss 20f
cw_iba ib_aoc vss 20f
cw_ibs ib_slc vss 20f
cw_ibh ib_wh vss 20f
cw_ibl ib_wl vss 20f
cw_ith ith_h vss 20f
cw_itl ith_l vss 20f
.ends receiver_open
