* UNIT SOURCE
* One unit of 12.6 nA. Every bit is made of this geometry, so the units' corner spread is common.
.subckt trimdac_unit vdd bias out
XM out bias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; 32 um2 for about 3% current mismatch in weak inversion
.ends

* GROUP DECODE AND STEERING
* gate_p = nand(trim, led_p), gate_n = nand(trim, led_n), gate_v = and(trim, led). The switch
* gates are active low, so the vcm switch opens only while the group is steered out. All logic
* is 0.42/0.15 NMOS and 0.84/0.15 PMOS between vddl and vssl. Minimum length keeps the coupling
* of the led edge through gate-drain capacitance small; the leakage of about 90 devices at
* ff_hot stays in the tens of nA.
.subckt trimdac_group vdd vss vddl vssl vcm pd_p pd_n group trim led led_p led_n
XMPP1 gate_p trim vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMPP2 gate_p led_p vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMPN1 gate_p trim xp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPN2 xp led_p vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMNP1 gate_n trim vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNP2 gate_n led_n vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNN1 gate_n trim xn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMNN2 xn led_n vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMVP1 on_b trim vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMVP2 on_b led vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMVN1 on_b trim xv vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMVN2 xv led vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMIP gate_v on_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMIN gate_v on_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* PMOS switches let the group node float up until its switch conducts, and the drop comes out
* of the unit's headroom (the 16-unit node sits at 0.94 V at ss_cold). Minimum length keeps the
* gate charge small.
XMSP pd_p gate_p group vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSN pd_n gate_n group vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSV vcm gate_v group vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
.ends

.subckt trimdac vdd vss vcm pd_p pd_n ib_dac led trim5 trim4 trim3 trim2 trim1 trim0

* REFERENCE
* 92 units in parallel carry the 1.16 uA from the bias generator, so a unit carries 12.6 nA and the
* range keeps 60 mV at ss_cold with iref 20 % low (58.3 mV with 100 units). Copies made with m share
* one mismatch draw, which overstates the reference's mismatch. That error scales every code alike,
* so four copies are enough and keep the channel's device count down.
XMR0 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=23
XMR1 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=23
XMR2 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=23
XMR3 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=23
Cw_bias ib_dac vss 30f       $ gate line along 41 rows, 150 um

* UNIT SOURCES
* Separate instances, so each unit draws its own mismatch.
XU0_1 vdd ib_dac grp0 trimdac_unit

XU1_1 vdd ib_dac grp1 trimdac_unit
XU1_2 vdd ib_dac grp1 trimdac_unit

XU2_1 vdd ib_dac grp2 trimdac_unit
XU2_2 vdd ib_dac grp2 trimdac_unit
XU2_3 vdd ib_dac grp2 trimdac_unit
XU2_4 vdd ib_dac grp2 trimdac_unit

XU3_1 vdd ib_dac grp3 trimdac_unit
XU3_2 vdd ib_dac grp3 trimdac_unit
XU3_3 vdd ib_dac grp3 trimdac_unit
XU3_4 vdd ib_dac grp3 trimdac_unit
XU3_5 vdd ib_dac grp3 trimdac_unit
XU3_6 vdd ib_dac grp3 trimdac_unit
XU3_7 vdd ib_dac grp3 trimdac_unit
XU3_8 vdd ib_dac grp3 trimdac_unit

XU4_1 vdd ib_dac grp4 trimdac_unit
XU4_2 vdd ib_dac grp4 trimdac_unit
XU4_3 vdd ib_dac grp4 trimdac_unit
XU4_4 vdd ib_dac grp4 trimdac_unit
XU4_5 vdd ib_dac grp4 trimdac_unit
XU4_6 vdd ib_dac grp4 trimdac_unit
XU4_7 vdd ib_dac grp4 trimdac_unit
XU4_8 vdd ib_dac grp4 trimdac_unit
XU4_9 vdd ib_dac grp4 trimdac_unit
XU4_10 vdd ib_dac grp4 trimdac_unit
XU4_11 vdd ib_dac grp4 trimdac_unit
XU4_12 vdd ib_dac grp4 trimdac_unit
XU4_13 vdd ib_dac grp4 trimdac_unit
XU4_14 vdd ib_dac grp4 trimdac_unit
XU4_15 vdd ib_dac grp4 trimdac_unit
XU4_16 vdd ib_dac grp4 trimdac_unit

Cw_grp0 grp0 vss 3f          $ 15 um
Cw_grp1 grp1 vss 4f          $ 20 um
Cw_grp2 grp2 vss 5f          $ 25 um
Cw_grp3 grp3 vss 8f          $ 40 um
Cw_grp4 grp4 vss 14f         $ 70 um

* LOGIC RAILS
* At ff the supply is at the 1.98 V oxide limit, so the decode runs between vddl and vssl, a few
* percent inside the supply, and the overshoot of an edge stays within the limit.
XRtop vdd vddl vss sky130_fd_pr__res_high_po W=0.35 L=21 m=1 ; about 20 kOhm
XRbleed vddl vssl vss sky130_fd_pr__res_high_po W=0.35 L=380 m=1 ; about 350 kOhm, 5 uA at 1.8 V
XRbot vssl vss vss sky130_fd_pr__res_high_po W=0.35 L=21 m=1 ; about 20 kOhm
XCddl vddl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1 ; 0.8 pF
XCssl vssl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1 ; 0.8 pF

* SIGN DECODE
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

* GROUPS
XG0 vdd vss vddl vssl vcm pd_p pd_n grp0 trim0 led led_p led_n trimdac_group
XG1 vdd vss vddl vssl vcm pd_p pd_n grp1 trim1 led led_p led_n trimdac_group
XG2 vdd vss vddl vssl vcm pd_p pd_n grp2 trim2 led led_p led_n trimdac_group
XG3 vdd vss vddl vssl vcm pd_p pd_n grp3 trim3 led led_p led_n trimdac_group
XG4 vdd vss vddl vssl vcm pd_p pd_n grp4 trim4 led led_p led_n trimdac_group

* WIRING
Cw_pd_p pd_p vss 20f         $ 100 um to the integrator input
Cw_pd_n pd_n vss 20f         $ 100 um to the integrator input
Cw_vcm vcm vss 20f           $ 100 um vcm strap
.ends
