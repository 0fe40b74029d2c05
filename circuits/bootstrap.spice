* ONE BOOTSTRAPPED GATE
* Cb is charged to vdd while S1 is open and lifted onto the switch input while it is closed.
.subckt bootstrap_gate vdd vss input s1_en s1_b gate
XCb top bot sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1 ; 0.4 pF, about ten times the S1 gate
XMchg vdd gate top top sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; well on the top plate, recharges Cb in a tick
XMpass top pgate gate top sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; rise within 2 ns at ss_cold
XMlift input gate bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; gate follows the boosted output
XMbot bot s1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMxup pgate s1_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMxdn pgate s1_en bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; keeps Vgs of Mpass near vdd
XMcas gate vdd pull vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; cascode keeps Vds of Mdn below vdd
XMdn pull s1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; fall within 0.5 ns
Cw_gate gate vss 2f ; 10 um to the S1 gate in the sampler core
.ends

.subckt bootstrap vdd vss s1 out_p out_n g1_p g1_n

* S1 PHASE BUFFER
XMs1_invp s1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs1_invn s1_b s1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMs1_bufp s1_en s1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs1_bufn s1_en s1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* GATES
Xp vdd vss out_p s1_en s1_b g1_p bootstrap_gate
Xn vdd vss out_n s1_en s1_b g1_n bootstrap_gate
.ends
