.subckt drivers vdd vss vcm clk rst_int s1 s2s s2f hold g_rst g_cm1 g_cm2 g_s2f g_s2s g_s3 g_s4

* LIFT REFERENCE
* Every booster lifts its bottom plate to vlift rather than to vcm, so the lift charge is
* not drawn from the vcm pin. The boosted level is r*(vdd + vlift) with r = Cb/(Cb + load),
* and r near 0.9 keeps it at or below 2.45 V at ff_hot.
XRlift vdd vlift vss sky130_fd_pr__res_high_po W=0.35 L=80 m=1 ; about 10 uA, well above the lift current of the CMFB boosters
XMlift_ref vlift vlift vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 ; wide, so the CMFB load current moves vlift by little
XClift vlift vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 m=1 ; 3.2 pF reservoir for the lift charge

* PHASE LOGIC
* Hold is withheld while s1 or s2s is still asserted, and the sampling switches while hold is.
XMhold_invp hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_invn hold_b hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMclearpa clear_mid s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMclearpb track_off s2s clear_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMclearna track_off s1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMclearnb track_off s2s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMhold_gatepa enb_hold hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_gatepb enb_hold track_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_gatena enb_hold hold hold_gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_gatenb hold_gate_mid track_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_bufp en_hold enb_hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_bufn en_hold enb_hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMs2f_gatepa enb_s2f s2f vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_gatepb enb_s2f hold_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_gatena enb_s2f s2f s2f_gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_gatenb s2f_gate_mid hold_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_bufp en_s2f enb_s2f vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_bufn en_s2f enb_s2f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMs2s_gatepa enb_s2s s2s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_gatepb enb_s2s hold_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_gatena enb_s2s s2s s2s_gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_gatenb s2s_gate_mid hold_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_bufp en_s2s enb_s2s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_bufn en_s2s enb_s2s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMrst_invp enb_rst rst_int vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMrst_invn enb_rst rst_int vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMrst_bufp en_rst enb_rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMrst_bufn en_rst enb_rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* CMFB PHASES
* ph1 = clk or not rst_int. The cross-coupled NOR pair gives the dead time.
XMclk_invp clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMclk_invn clk_b clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMph1_gatepa ph1 clk_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMph1_gatepb ph1 rst_int vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMph1_gatena ph1 clk_b ph1_gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMph1_gatenb ph1_gate_mid rst_int vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMph1_invp ph1_b ph1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMph1_invn ph1_b ph1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMnov1pa nov1_mid ph1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMnov1pb nov1_out late_cm2 nov1_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMnov1na nov1_out ph1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMnov1nb nov1_out late_cm2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMnov2pa nov2_mid ph1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMnov2pb nov2_out late_cm1 nov2_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMnov2na nov2_out ph1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMnov2nb nov2_out late_cm1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMcm1_invp enb_cm1 nov1_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm1_invn enb_cm1 nov1_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMcm1_bufp en_cm1 enb_cm1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm1_bufn en_cm1 enb_cm1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMcm2_invp enb_cm2 nov2_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm2_invn enb_cm2 nov2_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMcm2_bufp en_cm2 enb_cm2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm2_bufn en_cm2 enb_cm2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* slow feedback inverters set about 1 ns of dead time
XMdly1ap dly_cm1 en_cm1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMdly1an dly_cm1 en_cm1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMdly1bp late_cm1 dly_cm1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMdly1bn late_cm1 dly_cm1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMdly2ap dly_cm2 en_cm2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMdly2an dly_cm2 en_cm2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMdly2bp late_cm2 dly_cm2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMdly2bn late_cm2 dly_cm2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* BOOSTERS
* Cb is about nine times the load it drives, internal parasitics included.
XCb_rst top_rst bot_rst sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1 ; 1.8 pF for two 30 um reset switches and their route
XMchg_rst vdd g_rst top_rst top_rst sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; well on the top plate, recharges Cb in a tick
XMpass_rst top_rst pgate_rst g_rst top_rst sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; rise within 2 ns at ss_cold
XMlift_rst vlift g_rst bot_rst vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; gate follows the boosted output
XMbot_rst bot_rst enb_rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMxup_rst pgate_rst en_rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMxdn_rst pgate_rst en_rst bot_rst vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; keeps Vgs of Mpass near vdd
XMcas_rst g_rst vdd pull_rst vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; cascode keeps Vds of Mdn below vdd
XMdn_rst pull_rst enb_rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; fall within 0.5 ns

XCb_cm1 top_cm1 bot_cm1 sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=1 ; 0.65 pF for four 2 um CMFB switches and route
XMchg_cm1 vdd g_cm1 top_cm1 top_cm1 sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpass_cm1 top_cm1 pgate_cm1 g_cm1 top_cm1 sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMlift_cm1 vlift g_cm1 bot_cm1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMbot_cm1 bot_cm1 enb_cm1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMxup_cm1 pgate_cm1 en_cm1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMxdn_cm1 pgate_cm1 en_cm1 bot_cm1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcas_cm1 g_cm1 vdd pull_cm1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMdn_cm1 pull_cm1 enb_cm1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

XCb_cm2 top_cm2 bot_cm2 sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=1 ; 0.65 pF for four 2 um CMFB switches and route
XMchg_cm2 vdd g_cm2 top_cm2 top_cm2 sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpass_cm2 top_cm2 pgate_cm2 g_cm2 top_cm2 sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMlift_cm2 vlift g_cm2 bot_cm2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMbot_cm2 bot_cm2 enb_cm2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMxup_cm2 pgate_cm2 en_cm2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMxdn_cm2 pgate_cm2 en_cm2 bot_cm2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcas_cm2 g_cm2 vdd pull_cm2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMdn_cm2 pull_cm2 enb_cm2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

XCb_s2f top_s2f bot_s2f sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=1 ; 0.65 pF for two 10 um S2F and route
XMchg_s2f vdd g_s2f top_s2f top_s2f sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpass_s2f top_s2f pgate_s2f g_s2f top_s2f sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMlift_s2f vlift g_s2f bot_s2f vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMbot_s2f bot_s2f enb_s2f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMxup_s2f pgate_s2f en_s2f vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMxdn_s2f pgate_s2f en_s2f bot_s2f vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcas_s2f g_s2f vdd pull_s2f vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMdn_s2f pull_s2f enb_s2f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

XCb_s2s top_s2s bot_s2s sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1 ; 0.4 pF for two 2 um S2S and route
XMchg_s2s vdd g_s2s top_s2s top_s2s sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpass_s2s top_s2s pgate_s2s g_s2s top_s2s sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMlift_s2s vlift g_s2s bot_s2s vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMbot_s2s bot_s2s enb_s2s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMxup_s2s pgate_s2s en_s2s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMxdn_s2s pgate_s2s en_s2s bot_s2s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcas_s2s g_s2s vdd pull_s2s vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMdn_s2s pull_s2s enb_s2s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

XCb_s3 top_s3 bot_s3 sky130_fd_pr__cap_mim_m3_1 W=17 L=17 m=1 ; 0.58 pF for two 8 um S3 and route
XMchg_s3 vdd g_s3 top_s3 top_s3 sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpass_s3 top_s3 pgate_s3 g_s3 top_s3 sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMlift_s3 vlift g_s3 bot_s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMbot_s3 bot_s3 enb_hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMxup_s3 pgate_s3 en_hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMxdn_s3 pgate_s3 en_hold bot_s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcas_s3 g_s3 vdd pull_s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMdn_s3 pull_s3 enb_hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

XCb_s4 top_s4 bot_s4 sky130_fd_pr__cap_mim_m3_1 W=17 L=17 m=1 ; 0.58 pF for two 8 um S4 and route
XMchg_s4 vdd g_s4 top_s4 top_s4 sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpass_s4 top_s4 pgate_s4 g_s4 top_s4 sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMlift_s4 vlift g_s4 bot_s4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMbot_s4 bot_s4 enb_hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMxup_s4 pgate_s4 en_hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMxdn_s4 pgate_s4 en_hold bot_s4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcas_s4 g_s4 vdd pull_s4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMdn_s4 pull_s4 enb_hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* WIRING
Cw_g_rst g_rst vss 4f ; 20 um from booster to block edge
Cw_g_cm1 g_cm1 vss 4f ; 20 um from booster to block edge
Cw_g_cm2 g_cm2 vss 4f ; 20 um from booster to block edge
Cw_g_s2f g_s2f vss 4f ; 20 um from booster to block edge
Cw_g_s2s g_s2s vss 4f ; 20 um from booster to block edge
Cw_g_s3 g_s3 vss 4f ; 20 um from booster to block edge
Cw_g_s4 g_s4 vss 4f ; 20 um from booster to block edge
Cw_vlift vlift vss 20f ; 100 um rail to the seven boosters
.ends
