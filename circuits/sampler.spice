.subckt sampler vdd vss vcm out_p out_n hold_p hold_n s1 g_s2f g_s2s g_s3 g_s4

* S1 PHASE BUFFER
XMs1_invp s1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs1_invn s1_b s1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMs1_bufp s1_en s1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs1_bufn s1_en s1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* P SIDE
* The common-mode plate is the MIM top plate, so its smaller parasitic lands on the held node.
XCs_p cm_p sig_p sky130_fd_pr__cap_mim_m3_1 W=44.55 L=44.55 m=1 ; 4.0 pF at 2.0 fF/um2
XMs1_p out_p g1_p sig_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 ; S1, 0.1 kOhm at ss_cold
XMs2f_p cm_p g_s2f vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 ; S2F, 0.14 kOhm at ss_cold, holds the plate through integration
XMs2s_p r1_p g_s2s vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; S2S, 0.9 kOhm at ss_cold, so R1 dominates its path
XR1_p cm_p r1_p vss sky130_fd_pr__res_high_po W=0.35 L=2.3 m=1 ; R1, sets the drain impedance for S2F charge
XMs3_p cm_p g_s3 hold_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 ; S3, S3 + S4 well under 5 kOhm
XMs4_p sig_p g_s4 vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 ; S4
* S1 bootstrap: Cb charged to vdd while open, lifted onto out_p while closed
XCb_s1p top_s1p bot_s1p sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1 ; 0.4 pF, about ten times the S1 gate
XMchg_s1p vdd g1_p top_s1p top_s1p sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; well on the top plate, recharges Cb in a tick
XMpass_s1p top_s1p pgate_s1p g1_p top_s1p sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; rise within 2 ns at ss_cold
XMlift_s1p out_p g1_p bot_s1p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; gate follows the boosted output
XMbot_s1p bot_s1p s1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMxup_s1p pgate_s1p s1_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMxdn_s1p pgate_s1p s1_en bot_s1p vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; keeps Vgs of Mpass near vdd
XMcas_s1p g1_p vdd pull_s1p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; cascode keeps Vds of Mdn below vdd
XMdn_s1p pull_s1p s1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; fall within 0.5 ns
Cw_cm_p cm_p vss 12f ; 60 um from the plate to S2F, S2S and S3
Cw_sig_p sig_p vss 12f ; 60 um from the plate to S1 and S4
Cw_hold_p hold_p vss 8f ; 40 um to the block edge
Cw_g1_p g1_p vss 2f ; 10 um bootstrap gate

* N SIDE
* The common-mode plate is the MIM top plate, so its smaller parasitic lands on the held node.
XCs_n cm_n sig_n sky130_fd_pr__cap_mim_m3_1 W=44.55 L=44.55 m=1 ; 4.0 pF at 2.0 fF/um2
XMs1_n out_n g1_n sig_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 ; S1, 0.1 kOhm at ss_cold
XMs2f_n cm_n g_s2f vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 ; S2F, 0.14 kOhm at ss_cold, holds the plate through integration
XMs2s_n r1_n g_s2s vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; S2S, 0.9 kOhm at ss_cold, so R1 dominates its path
XR1_n cm_n r1_n vss sky130_fd_pr__res_high_po W=0.35 L=2.3 m=1 ; R1, sets the drain impedance for S2F charge
XMs3_n cm_n g_s3 hold_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 ; S3, S3 + S4 well under 5 kOhm
XMs4_n sig_n g_s4 vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 ; S4
* S1 bootstrap: Cb charged to vdd while open, lifted onto out_n while closed
XCb_s1n top_s1n bot_s1n sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1 ; 0.4 pF, about ten times the S1 gate
XMchg_s1n vdd g1_n top_s1n top_s1n sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpass_s1n top_s1n pgate_s1n g1_n top_s1n sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMlift_s1n out_n g1_n bot_s1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMbot_s1n bot_s1n s1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMxup_s1n pgate_s1n s1_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMxdn_s1n pgate_s1n s1_en bot_s1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcas_s1n g1_n vdd pull_s1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMdn_s1n pull_s1n s1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cw_cm_n cm_n vss 12f ; 60 um from the plate to S2F, S2S and S3
Cw_sig_n sig_n vss 12f ; 60 um from the plate to S1 and S4
Cw_hold_n hold_n vss 8f ; 40 um to the block edge
Cw_g1_n g1_n vss 2f ; 10 um bootstrap gate
.ends
