* A two-level cell for the gate-stress measure generator: one MOSFET at the top, two in a
* parameterised subcircuit instanced twice, and a resistor that must be skipped.
.subckt inner vdd vss a y w=1
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={2*w} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={w} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; pull-down
.ends inner

.subckt outer vdd vss in out
XR1 in mid vss sky130_fd_pr__res_high_po W=0.35 L=5 m=1
Xa vdd vss mid x inner w=2
Xb vdd vss x out inner
XMtop out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
.ends outer
