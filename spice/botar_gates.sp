* whole receiver with the logic as its routed kit cells, for supply current

.include botar_analog.sp
.include gain_ctrl_gates.sp
.include gain_drivers.sp

.subckt botar_gates in vpd outp outn data gain1 gain0 clk rstn iref pd vdd vss
xana in vpd outp outn data hi lo ready g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast iref pd vdd vss botar_analog
xlogic clk pd rstn ready hi lo ag3 ag2 ag1 ag0 afast again1 again0 vdd vss gain_ctrl_gates
xdrv ag3 ag2 ag1 ag0 afast again1 again0 g3 g2 g1 g0 gb3 gb2 gb1 gb0 fast gain1 gain0 vdd vss gain_drivers
* clock pin and its wire up to the clock gate
cw_clk clk vss 10f
.ends botar_gates
