* ONE BOOSTED GATE
* Cb is charged to vddl while the gate is low. When on rises, the pull-down lets go (dn falls) and
* Mpre drives the gate to about vddl. After the slow inverter's delay, up joins Cb to the gate and
* lifts its bottom plate to vlift, so the boost adds about vlift Cb / (Cb + load). When on falls,
* up lets go first and dn then pulls the gate down. No device of the cell sees much more than vddl
* across its gate on any edge.
.subckt booster vss vddl vssl vlift on off gate cb=18 wpass=2 wpull=2 wpre=2

* PHASES
* dn = nor(on, up), up = nor(off, dn delayed)
XMdn_na dn on vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMdn_nb dn up vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMdn_pa dn_mid on vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMdn_pb dn up dn_mid vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Xdelay vddl vssl vss dn dn_slow slow_inverter length=0.25
XMlate_p dn_late dn_slow vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMlate_n dn_late dn_slow vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMup_na up off vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMup_nb up dn_late vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMup_pa up_mid off vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMup_pb up dn_late up_mid vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* the bottom plate is held until Mpass is on, then handed from Mbot to Mlift
XMup_invp up_b up vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMup_invn up_b up vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMup_bufp lift up_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMup_bufn lift up_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* PRE-DRIVE
* Mpre drives the gate to vddl between dn falling and up rising, so Cb then shares little charge.
XMpre_na pre_b on pre_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpre_nb pre_mid dn_late vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpre_pa pre_b on vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpre_pb pre_b dn_late vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpre gate pre_b vddl top sky130_fd_pr__pfet_01v8 L=0.15 W={wpre} nf=1 ad={0.29*wpre} as={0.29*wpre} pd={2*wpre+0.58} ps={2*wpre+0.58} m=1 ; well on the top plate, which never falls below the gate

* BOOST
XCb top bot sky130_fd_pr__cap_mim_m3_1 W={cb} L={cb} m=1
XMchg vddl gate top top sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; recharges Cb in a tick
XMpass top pgate gate top sky130_fd_pr__pfet_01v8 L=0.15 W={wpass} nf=1 ad={0.29*wpass} as={0.29*wpass} pd={2*wpass+0.58} ps={2*wpass+0.58} m=1
XMlift vlift lift bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMbot bot up_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMxup pgate up vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMxdn pgate up bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; keeps Vgs of Mpass within vddl
XMcas gate vddl pull vss sky130_fd_pr__nfet_01v8 L=0.15 W={wpull} nf=1 ad={0.29*wpull} as={0.29*wpull} pd={2*wpull+0.58} ps={2*wpull+0.58} m=1 ; keeps Vds of Mdn below vddl
XMdn pull dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wpull} nf=1 ad={0.29*wpull} as={0.29*wpull} pd={2*wpull+0.58} ps={2*wpull+0.58} m=1
Cw_gate gate vss 4f ; 20 um from booster to block edge
.ends booster

* SLOW INVERTER
* The long devices sit between the input devices and the output with their gates on the rails, so
* the input edge does not couple into the slow output node.
.subckt slow_inverter vddl vssl vss in out length=1
XMp in_p in vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMpl out vssl in_p vddl sky130_fd_pr__pfet_01v8 L={length} W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMnl out vddl in_n vss sky130_fd_pr__nfet_01v8 L={length} W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMn in_n in vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends slow_inverter

.subckt drivers vdd vss vcm clk rst_int s1 s2s s2f hold g_rst g_cm1 g_cm2 g_s2f g_s2s g_s3 g_s4

* LOGIC RAILS AND LIFT REFERENCE
* At ff the supply is at the 1.98 V oxide limit, so a logic node that overshoots a rail by a few mV
* would put its fan-out over the limit. The logic therefore runs between vddl and vssl, which sit
* inside the supply by the drop of the lift reference current across Rtop and Rbot. Every booster
* lifts its bottom plate to vlift rather than to vcm, so the lift charge is not drawn from the vcm pin.
XRtop vdd vddl vss sky130_fd_pr__res_high_po W=0.35 L=6.2 m=1 ; about 6.5 kOhm
XRlift vddl vlift vss sky130_fd_pr__res_high_po W=0.35 L=80 m=1 ; about 13 uA at tt, well above the lift current of the CMFB boosters
XMlift_ref vlift vlift vssl vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 ; wide, so the CMFB load current moves vlift by little
XRbot vssl vss vss sky130_fd_pr__res_high_po W=0.35 L=6.2 m=1 ; about 6.5 kOhm
XClift vlift vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 m=1 ; 3.2 pF reservoir for the lift charge
XCddl vddl vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 m=1 ; 5 pF, holds vddl while the boosters draw their charge
XCssl vssl vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 m=1 ; 3.2 pF

* PHASE LOGIC
* Hold is withheld while s1 or s2s is still asserted, and the sampling switches while hold is.
XMhold_invp hold_b hold vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_invn hold_b hold vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMclearpa clear_mid s1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMclearpb track_off s2s clear_mid vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMclearna track_off s1 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMclearnb track_off s2s vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMhold_gatepa enb_hold hold vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_gatepb enb_hold track_off vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_gatena enb_hold hold hold_gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_gatenb hold_gate_mid track_off vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_bufp en_hold enb_hold vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_bufn en_hold enb_hold vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMs2f_gatepa enb_s2f s2f vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_gatepb enb_s2f hold_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_gatena enb_s2f s2f s2f_gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_gatenb s2f_gate_mid hold_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_bufp en_s2f enb_s2f vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_bufn en_s2f enb_s2f vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMs2s_gatepa enb_s2s s2s vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_gatepb enb_s2s hold_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_gatena enb_s2s s2s s2s_gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_gatenb s2s_gate_mid hold_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_bufp en_s2s enb_s2s vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_bufn en_s2s enb_s2s vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMrst_invp enb_rst rst_int vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMrst_invn enb_rst rst_int vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMrst_bufp en_rst enb_rst vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMrst_bufn en_rst enb_rst vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* CMFB PHASES
* ph1 = clk or not rst_int. The cross-coupled NOR pair gives the dead time.
XMclk_invp clk_b clk vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMclk_invn clk_b clk vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMph1_gatepa ph1 clk_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMph1_gatepb ph1 rst_int vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMph1_gatena ph1 clk_b ph1_gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMph1_gatenb ph1_gate_mid rst_int vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMph1_invp ph1_b ph1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMph1_invn ph1_b ph1 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMnov1pa nov1_mid ph1_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMnov1pb nov1_out late_cm2 nov1_mid vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMnov1na nov1_out ph1_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMnov1nb nov1_out late_cm2 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMnov2pa nov2_mid ph1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMnov2pb nov2_out late_cm1 nov2_mid vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMnov2na nov2_out ph1 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMnov2nb nov2_out late_cm1 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMcm1_invp enb_cm1 nov1_out vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm1_invn enb_cm1 nov1_out vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMcm1_bufp en_cm1 enb_cm1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm1_bufn en_cm1 enb_cm1 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMcm2_invp enb_cm2 nov2_out vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm2_invn enb_cm2 nov2_out vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMcm2_bufp en_cm2 enb_cm2 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm2_bufn en_cm2 enb_cm2 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* a slow inverter in each feedback path sets the dead time
Xdly1 vddl vssl vss en_cm1 dly_cm1 slow_inverter length=1
XMlate1_p late_cm1 dly_cm1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMlate1_n late_cm1 dly_cm1 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
Xdly2 vddl vssl vss en_cm2 dly_cm2 slow_inverter length=1
XMlate2_p late_cm2 dly_cm2 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMlate2_n late_cm2 dly_cm2 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* BOOSTERS
* Cb is about nine times the load it drives, internal parasitics included.
Xb_rst vss vddl vssl vlift en_rst enb_rst g_rst booster cb=30 wpass=4 wpull=4 wpre=8 ; 1.8 pF for two reset switches and their route, rise within 2 ns at ss_cold
Xb_cm1 vss vddl vssl vlift en_cm1 enb_cm1 g_cm1 booster cb=18 wpass=2 wpull=2 ; 0.65 pF for the CMFB switches and route
Xb_cm2 vss vddl vssl vlift en_cm2 enb_cm2 g_cm2 booster cb=18 wpass=2 wpull=2 ; 0.65 pF for the CMFB switches and route
Xb_s2f vss vddl vssl vlift en_s2f enb_s2f g_s2f booster cb=18 wpass=2 wpull=2 ; 0.65 pF for two 10 um S2F and route
Xb_s2s vss vddl vssl vlift en_s2s enb_s2s g_s2s booster cb=14 wpass=2 wpull=2 ; 0.4 pF for two 2 um S2S and route
Xb_s3 vss vddl vssl vlift en_hold enb_hold g_s3 booster cb=9 wpass=2 wpull=2 ; 0.16 pF for two 8 um S3 and route, a lower boost
Xb_s4 vss vddl vssl vlift en_hold enb_hold g_s4 booster cb=17 wpass=2 wpull=2 ; 0.58 pF for two 8 um S4 and route

* WIRING
Cw_vlift vlift vss 20f ; 100 um rail to the seven boosters
.ends drivers
