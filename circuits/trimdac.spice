.subckt trimdac vdd vss vcm pd_p pd_n ib_dac led trim5 trim4 trim3 trim2 trim1 trim0

* REFERENCE
* 100 units in parallel carry the 1.16 uA from the bias generator. Copies made with m share one
* mismatch draw, which overstates the reference's mismatch. That error scales every code alike.
XMR0 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XMR1 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XMR2 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XMR3 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XMR4 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XMR5 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XMR6 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XMR7 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XMR8 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XMR9 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
Cw_bias ib_dac vss 30f       $ gate line along 41 rows, 150 um

* UNIT SOURCES
* Every unit is 4/8 um, 32 um2 for about 3% current mismatch in weak inversion.
XMU0_1 grp0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

XMU1_1 grp1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU1_2 grp1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

XMU2_1 grp2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU2_2 grp2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU2_3 grp2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU2_4 grp2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

XMU3_1 grp3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU3_2 grp3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU3_3 grp3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU3_4 grp3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU3_5 grp3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU3_6 grp3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU3_7 grp3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU3_8 grp3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

XMU4_1 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_2 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_3 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_4 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_5 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_6 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_7 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_8 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_9 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_10 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_11 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_12 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_13 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_14 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_15 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU4_16 grp4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

Cw_grp0 grp0 vss 3f          $ 15 um
Cw_grp1 grp1 vss 4f          $ 20 um
Cw_grp2 grp2 vss 5f          $ 25 um
Cw_grp3 grp3 vss 8f          $ 40 um
Cw_grp4 grp4 vss 14f         $ 70 um

* STEERING SWITCHES
* PMOS switches let each group node float up until its switch conducts, and the drop comes out
* of the unit's headroom (the 16-unit node sits at 0.94 V at ss_cold). Minimum length keeps the
* gate charge small.
XMSP0 pd_p gate_p0 grp0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSN0 pd_n gate_n0 grp0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSV0 vcm gate_v0 grp0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

XMSP1 pd_p gate_p1 grp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSN1 pd_n gate_n1 grp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSV1 vcm gate_v1 grp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

XMSP2 pd_p gate_p2 grp2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSN2 pd_n gate_n2 grp2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSV2 vcm gate_v2 grp2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

XMSP3 pd_p gate_p3 grp3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSN3 pd_n gate_n3 grp3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSV3 vcm gate_v3 grp3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

XMSP4 pd_p gate_p4 grp4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSN4 pd_n gate_n4 grp4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSV4 vcm gate_v4 grp4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

Cw_pd_p pd_p vss 20f         $ 100 um to the integrator input
Cw_pd_n pd_n vss 20f         $ 100 um to the integrator input
Cw_vcm vcm vss 20f           $ 100 um vcm strap

* LOGIC RAILS
* At ff the supply is at the 1.98 V oxide limit, so the decode runs between vddl and vssl, a few
* percent inside the supply, and the overshoot of an edge stays within the limit.
XRtop vdd vddl vss sky130_fd_pr__res_high_po W=0.35 L=21 m=1 ; about 20 kOhm
XRbleed vddl vssl vss sky130_fd_pr__res_high_po W=0.35 L=380 m=1 ; about 350 kOhm, 5 uA at 1.8 V
XRbot vssl vss vss sky130_fd_pr__res_high_po W=0.35 L=21 m=1 ; about 20 kOhm
XCddl vddl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1 ; 0.8 pF
XCssl vssl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1 ; 0.8 pF

* SIGN AND GATE DECODE
* All logic is 0.42/0.15 NMOS and 0.84/0.15 PMOS between vddl and vssl. Minimum length keeps
* the coupling of the led edge through gate-drain capacitance small; the leakage of about 90
* devices at ff_hot stays in the tens of nA.
XMSI_P sign_b trim5 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMSI_N sign_b trim5 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* led_p = led and not sign
XMAP_P1 led_p_b led vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMAP_P2 led_p_b sign_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMAP_N1 led_p_b led nap vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMAP_N2 nap sign_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMIP_P led_p led_p_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMIP_N led_p led_p_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* led_n = led and sign
XMAN_P1 led_n_b led vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMAN_P2 led_n_b trim5 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMAN_N1 led_n_b led nan vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMAN_N2 nan trim5 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMIN_P led_n led_n_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMIN_N led_n led_n_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

Cw_led led vss 20f           $ 100 um along the five group decoders
Cw_led_p led_p vss 16f       $ 80 um
Cw_led_n led_n vss 16f       $ 80 um

* GROUP DECODE
* gate_pK = nand(trimK, led_p), gate_nK = nand(trimK, led_n), gate_vK = and(trimK, led).
* The switch gates are active low, so the vcm switch opens only while the group is steered out.
XMG0_PP1 gate_p0 trim0 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG0_PP2 gate_p0 led_p vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG0_PN1 gate_p0 trim0 xp0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG0_PN2 xp0 led_p vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG0_NP1 gate_n0 trim0 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG0_NP2 gate_n0 led_n vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG0_NN1 gate_n0 trim0 xn0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG0_NN2 xn0 led_n vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG0_VP1 on0_b trim0 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG0_VP2 on0_b led vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG0_VN1 on0_b trim0 xv0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG0_VN2 xv0 led vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG0_IP gate_v0 on0_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG0_IN gate_v0 on0_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

XMG1_PP1 gate_p1 trim1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG1_PP2 gate_p1 led_p vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG1_PN1 gate_p1 trim1 xp1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG1_PN2 xp1 led_p vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG1_NP1 gate_n1 trim1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG1_NP2 gate_n1 led_n vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG1_NN1 gate_n1 trim1 xn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG1_NN2 xn1 led_n vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG1_VP1 on1_b trim1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG1_VP2 on1_b led vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG1_VN1 on1_b trim1 xv1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG1_VN2 xv1 led vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG1_IP gate_v1 on1_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG1_IN gate_v1 on1_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

XMG2_PP1 gate_p2 trim2 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG2_PP2 gate_p2 led_p vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG2_PN1 gate_p2 trim2 xp2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG2_PN2 xp2 led_p vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG2_NP1 gate_n2 trim2 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG2_NP2 gate_n2 led_n vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG2_NN1 gate_n2 trim2 xn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG2_NN2 xn2 led_n vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG2_VP1 on2_b trim2 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG2_VP2 on2_b led vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG2_VN1 on2_b trim2 xv2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG2_VN2 xv2 led vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG2_IP gate_v2 on2_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG2_IN gate_v2 on2_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

XMG3_PP1 gate_p3 trim3 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG3_PP2 gate_p3 led_p vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG3_PN1 gate_p3 trim3 xp3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG3_PN2 xp3 led_p vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG3_NP1 gate_n3 trim3 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG3_NP2 gate_n3 led_n vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG3_NN1 gate_n3 trim3 xn3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG3_NN2 xn3 led_n vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG3_VP1 on3_b trim3 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG3_VP2 on3_b led vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG3_VN1 on3_b trim3 xv3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG3_VN2 xv3 led vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG3_IP gate_v3 on3_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG3_IN gate_v3 on3_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

XMG4_PP1 gate_p4 trim4 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG4_PP2 gate_p4 led_p vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG4_PN1 gate_p4 trim4 xp4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG4_PN2 xp4 led_p vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG4_NP1 gate_n4 trim4 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG4_NP2 gate_n4 led_n vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG4_NN1 gate_n4 trim4 xn4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG4_NN2 xn4 led_n vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG4_VP1 on4_b trim4 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG4_VP2 on4_b led vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG4_VN1 on4_b trim4 xv4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG4_VN2 xv4 led vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMG4_IP gate_v4 on4_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMG4_IN gate_v4 on4_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

.ends
