.subckt sampler vss vcm out_p out_n hold_p hold_n g1_p g1_n g_s2f g_s2s g_s3 g_s4

* P SIDE
* The common-mode plate is the MIM top plate, so its smaller parasitic lands on the held node.
* Eight 0.5 pF units in the common-centroid array. In ngspice they give the 4.0 pF of one 44.55 um
* square within 0.1 % at tt; the perimeter term moves with the cap corner, to +0.6 % at cap high
* and -1.0 % at cap low.
XCs_p1 cm_p sig_p sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_p2 cm_p sig_p sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_p3 cm_p sig_p sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_p4 cm_p sig_p sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_p5 cm_p sig_p sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_p6 cm_p sig_p sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_p7 cm_p sig_p sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_p8 cm_p sig_p sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XMs1_p out_p g1_p sig_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 ; S1, 0.1 kOhm at ss_cold
XMs2f_p cm_p g_s2f vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 ; S2F, 0.14 kOhm at ss_cold, holds the plate through integration
XMs2s_p r1_p g_s2s vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; S2S, 0.9 kOhm at ss_cold, so R1 dominates its path
* R1 is two segments so that both sides interdigitate. Each carries its own contact head of
* about 0.96 kOhm, so 0.665 um each gives the 3.25 kOhm of one 2.3 um resistor.
XR1a_p cm_p r1m_p vss sky130_fd_pr__res_high_po W=0.35 L=0.665 m=1
XR1b_p r1m_p r1_p vss sky130_fd_pr__res_high_po W=0.35 L=0.665 m=1
XMs3_p cm_p g_s3 hold_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 ; S3, S3 + S4 well under 5 kOhm
XMs4_p sig_p g_s4 vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 ; S4

* N SIDE
XCs_n1 cm_n sig_n sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_n2 cm_n sig_n sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_n3 cm_n sig_n sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_n4 cm_n sig_n sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_n5 cm_n sig_n sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_n6 cm_n sig_n sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_n7 cm_n sig_n sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XCs_n8 cm_n sig_n sky130_fd_pr__cap_mim_m3_1 W=15.64 L=15.64 m=1
XMs1_n out_n g1_n sig_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMs2f_n cm_n g_s2f vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMs2s_n r1_n g_s2s vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XR1a_n cm_n r1m_n vss sky130_fd_pr__res_high_po W=0.35 L=0.665 m=1
XR1b_n r1m_n r1_n vss sky130_fd_pr__res_high_po W=0.35 L=0.665 m=1
XMs3_n cm_n g_s3 hold_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMs4_n sig_n g_s4 vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
.ends
