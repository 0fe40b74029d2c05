* ONE BOOTSTRAPPED GATE
* Cb is charged to vddl while S1 is open. On closing, up joins Cb to the gate while Mbot still holds
* the bottom plate, and Mchg feeds most of the gate charge from vddl. Then Mbot lets the plate go
* and Mlift lifts it onto the switch input, so S1 sees about vddl from gate to source over the
* whole input range.
.subckt bootstrap_gate vss vddl input up hold dn gate
XCb top bot sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1 ; 0.4 pF, about ten times the S1 gate
XMchg vddl gate top top sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 ; recharges Cb in a tick, and feeds most of the gate charge while the gate rises
XMpass top pgate gate top sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; the gate follows the plates closely when Mbot pulls them down
XMlift input gate bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; gate follows the boosted output
XMbot bot hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; holds the plate near vss against Mlift and against the charge Cb gives the gate
XMxup pgate up vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMxdn pgate up bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; keeps Vgs of Mpass within vddl
XMcas gate vddl pull vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; keeps Vds of Mdn below vddl
XMdn pull dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; fall within 0.5 ns
Cw_gate gate vss 2f ; 10 um to the S1 gate in the sampler core
.ends bootstrap_gate

.subckt bootstrap vdd vss s1 out_p out_n g1_p g1_n

* LOGIC RAILS
* The phase logic runs between vddl and vssl, a few percent inside the supply, so that no edge
* overshoot puts a device past the 1.98 V oxide limit at ff.
XRtop vdd vddl vss sky130_fd_pr__res_high_po W=0.35 L=11 m=1 ; about 11 kOhm
XRbleed vddl vssl vss sky130_fd_pr__res_high_po W=0.35 L=200 m=1 ; about 190 kOhm, 9 uA at 1.8 V
XRbot vssl vss vss sky130_fd_pr__res_high_po W=0.35 L=11 m=1 ; about 11 kOhm
XCddl vddl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1 ; 1.8 pF
XCssl vssl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1 ; 0.8 pF

* PHASES
* On closing, dn falls, then up rises, then hold falls; on opening they return in the reverse
* order. The bottom plates stay on Mbot until Mpass is on, and return to it before Mpass turns
* off, so the gate, top plate and bottom plate of each bootstrap move together.
XMs1_inv_p s1_b s1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs1_inv_n s1_b s1 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMs1_buf_p s1_en s1_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs1_buf_n s1_en s1_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* dn = nor(s1, up)
XMdn_na dn s1_en vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMdn_nb dn up vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMdn_pa dn_mid s1_en vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMdn_pb dn up dn_mid vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* slow inverter: the long devices keep the dn edge off the slow node
XMdly_p dly_p dn vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMdly_pl dn_slow vssl dly_p vddl sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMdly_nl dn_slow vddl dly_n vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMdly_n dly_n dn vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMlate_inv_p late_b dn_slow vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMlate_inv_n late_b dn_slow vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMlate_buf_p late late_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMlate_buf_n late late_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* up = s1 and late, or hold released
XMup_na up_b s1_en up_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMup_nb up_mid late vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMup_nc up_b lift vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMup_pa up_top s1_en vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMup_pb up_top late vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMup_pc up_b lift up_top vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMup_inv_p up up_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMup_inv_n up up_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMupd_inv_p upd_b up vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMupd_inv_n upd_b up vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMupd_buf_p upd2 upd_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMupd_buf_n upd2 upd_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMupd_inv2_p upd2_b upd2 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMupd_inv2_n upd2_b upd2 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMupd_buf2_p upd upd2_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMupd_buf2_n upd upd2_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* hold = nand(s1, up delayed), lift = not hold
XMhold_na hold s1_en hold_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_nb hold_mid upd vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_pa hold s1_en vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_pb hold upd vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMlift_inv_p lift hold vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMlift_inv_n lift hold vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* GATES
Xp vss vddl out_p up hold dn g1_p bootstrap_gate
Xn vss vddl out_n up hold dn g1_n bootstrap_gate
.ends bootstrap
