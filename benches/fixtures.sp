* bench parts shared by the decks; none of them is part of the macro

* photodiode: 1 pF across the light source, series resistance and bond pad; the bench drives its
* photocurrent from cathode to junction. A kit junction was left out, because ngspice resolves its
* reverse current only in steps of about 2 uA, each 15 mV at the output at 78 dBohm.
.subckt photodiode anode cathode junction vss
cj junction cathode 1p
rs junction anode 50
cpad anode vss 0.2p
.ends photodiode

* 20 uA reference from a kit pmos mirror on its own supply, so the macro's supply current excludes it
.subckt iref_source out vss
vbench vb vss 1.8
iset ref vss 20u
xpd ref ref vb vb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo out ref vb vb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends iref_source

* static gain code with its complement, through the source resistance of a logic driver
.subckt gain_code g3 g2 g1 g0 gb3 gb2 gb1 gb0 vdd vss gain=78
vg3 s3 vss {gain==78 ? 1 : 0}
vg2 s2 vss {gain==72 ? 1 : 0}
vg1 s1 vss {gain==66 ? 1 : 0}
vg0 s0 vss {gain==60 ? 1 : 0}
bg3 d3 vss v=v(s3)*v(vdd,vss)
bg2 d2 vss v=v(s2)*v(vdd,vss)
bg1 d1 vss v=v(s1)*v(vdd,vss)
bg0 d0 vss v=v(s0)*v(vdd,vss)
bb3 e3 vss v=(1-v(s3))*v(vdd,vss)
bb2 e2 vss v=(1-v(s2))*v(vdd,vss)
bb1 e1 vss v=(1-v(s1))*v(vdd,vss)
bb0 e0 vss v=(1-v(s0))*v(vdd,vss)
r3 d3 g3 200
r2 d2 g2 200
r1 d1 g1 200
r0 d0 g0 200
rb3 e3 gb3 200
rb2 e2 gb2 200
rb1 e1 gb1 200
rb0 e0 gb0 200
.ends gain_code
