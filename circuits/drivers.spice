* ONE BOOSTED GATE
* Cb is charged to vreg while the gate is low, then joins the gate while Mlift lifts its bottom
* plate to vreg, so the gate settles near vreg (1 + Cb / (Cb + load)) whatever the supply.
* On: enb releases the pull-down, en turns Mpass on while Mbot still holds the plate, and liftb
* then hands the plate from Mbot to Mlift. Off: enb starts the pull-down while Mpass is still on,
* so the gate and both plates fall together, and Mpass turns itself off once the top plate is
* down near vreg.
.subckt booster vss vddl vssl vreg enb gate cb=18 wpass=2 wlift=2 wpull=2 wchg=0.5
XMen_p en enb vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; en and liftb swing to vreg only, so Mxdn stays within the oxide limit when the plate dips below vss
XMen_n en enb vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMliftb_p liftb en vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 ; prompt, so the plate returns to vss before Mpass lets go
XMliftb_n liftb en vssl vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; slow, so Mbot holds the plate until Cb has shared its charge

* BOOST
XCb top bot sky130_fd_pr__cap_mim_m3_1 W={cb} L={cb} m=1
XMchg vreg gate top top sky130_fd_pr__pfet_01v8 L=0.15 W={wchg} nf=1 ad={0.29*wchg} as={0.29*wchg} pd={2*wchg+0.58} ps={2*wchg+0.58} m=1 ; small, because it returns charge to vreg while the gate lags the top plate
XMpass gate pgate top top sky130_fd_pr__pfet_01v8 L=0.15 W={wpass} nf=1 ad={0.29*wpass} as={0.29*wpass} pd={2*wpass+0.58} ps={2*wpass+0.58} m=1
XMxup pgate en vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 ; parks pgate at vreg, not vddl, to keep Vgd of Mpass low
XMxdn pgate en bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* A PMOS lift has all of vreg from gate to source with no body effect, and holds the plate
* stiffly when a neighbour kicks the gate.
XMlift bot liftb vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W={wlift} nf=1 ad={0.29*wlift} as={0.29*wlift} pd={2*wlift+0.58} ps={2*wlift+0.58} m=1
XMbot bot liftb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wlift/2} nf=1 ad={0.145*wlift} as={0.145*wlift} pd={wlift+0.58} ps={wlift+0.58} m=1 ; holds the plate while Cb first shares its charge

* PULL-DOWN
XMcas gate vreg pull vss sky130_fd_pr__nfet_01v8 L=0.15 W={wpull} nf=1 ad={0.29*wpull} as={0.29*wpull} pd={2*wpull+0.58} ps={2*wpull+0.58} m=1 ; gate on vreg, not vddl, because a neighbour can kick the low gate below vss
XMdn pull enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wpull} nf=1 ad={0.29*wpull} as={0.29*wpull} pd={2*wpull+0.58} ps={2*wpull+0.58} m=1
Cw_gate gate vss 4f ; 20 um from booster to block edge
.ends booster

* RESET GATE KEEPER
* The booster lifts g_rst only on an edge of rst_int, which the sequencer asserts from power-up on,
* so a pump clocked from clk holds the gate while rst_int stays asserted. Each top plate is charged
* to vcm while its bottom plate is low and handed to the gate while it is high, so the gate settles
* near vcm + vreg.
.subckt keeper vss vreg vcm pclk pclk_b enb gate cp=8

* BOTTOM PLATES
* Both plates rest low while enb is high, because a top plate left high would empty into the low
* gate and the next reset would then pull it far below vss. pclk_b reaches bot_b one gate ahead of
* bot_a, so bot_b falls before bot_a rises.
XMbot_a_p bot_a pclk vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMbot_a_n bot_a pclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; from vss, so the plate swings by all of vreg
XMbot_b_p1 bot_b_mid pclk_b vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMbot_b_p2 bot_b enb bot_b_mid vreg sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMbot_b_n1 bot_b pclk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMbot_b_n2 bot_b enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* PUMP
XCp_a top_a bot_a sky130_fd_pr__cap_mim_m3_1 W={cp} L={cp} m=1
XCp_b top_b bot_b sky130_fd_pr__cap_mim_m3_1 W={cp} L={cp} m=1
* The cross-coupled pairs conduct backwards for a moment at each edge, so they are long and narrow:
* they carry only leakage once the gate is up, and the gate dips by tens of mV instead of 0.2 V.
XMchg_a top_a top_b vcm vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMchg_b top_b top_a vcm vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMout_a gate top_b top_a well sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMout_b gate top_a top_b well sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* WELL
* The output well follows the higher top plate, which is the gate's level while the pump runs. On
* the gate alone, the top plates would empty through their junctions while the gate is low, and
* the booster's next lift would then put about 2 V across an output device.
XMwell_a well top_b top_a well sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMwell_b well top_a top_b well sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
.ends keeper

.subckt drivers vdd vss vcm clk rst_int s1 s2s s2f hold g_rst g_cm1 g_cm2 g_s2f g_s2s g_s3 g_s4

* LOGIC RAILS
* At 1.98 V a logic node that overshoots a rail would put its fan-out over the oxide limit, so the
* logic runs between vddl and vssl, inside the supply by the bleed across Rtop and Rbot.
XRtop vdd vddl vss sky130_fd_pr__res_high_po W=0.35 L=15 m=1 ; about 14 kOhm
XRbleed vddl vssl vss sky130_fd_pr__res_high_po W=0.35 L=260 m=1 ; about 240 kOhm, 6 uA
XRbot vssl vss vss sky130_fd_pr__res_high_po W=0.35 L=12 m=1 ; about 11 kOhm
XCddl vddl vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 m=1 ; 5 pF
XCssl vssl vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 m=1 ; 3.2 pF

* BOOST REFERENCE
* vreg = vcm (1 + Rfb1 / Rfb2), about 1.3 V at every corner. The boosters charge and lift from it,
* so their level follows neither the supply nor a threshold. vcm only sees an input pair's gate.
XRfb1 vreg vfb vss sky130_fd_pr__res_high_po W=0.35 L=54 m=1
XRfb2 vfb vss vss sky130_fd_pr__res_high_po W=0.35 L=86 m=1 ; 10 uA, a standing load that keeps the output pole above the loop's crossover
XMin_fb amp_d vfb amp_tail vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; long pair for offset
XMin_ref amp_out vcm amp_tail vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMload_d amp_d amp_d vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMload_o amp_out amp_d vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XRtail amp_tail vss vss sky130_fd_pr__res_high_po W=0.35 L=120 m=1 ; about 3 uA
XMreg vreg amp_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 ; carries the boosters' average charge
XCmiller vreg amp_out sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1 ; splits the poles against Creg
XCreg vreg vss sky130_fd_pr__cap_mim_m3_1 W=85 L=85 m=1 ; 14 pF reservoir for the boosters' charge

* PHASE LOGIC
* Each booster takes its enable low-active. Hold is withheld while s1 is asserted, and S2F and S2S
* while the hold enable is.
XMrst_p enb_rst rst_int vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMrst_n enb_rst rst_int vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMs1_p s1_b s1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs1_n s1_b s1 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMhold_pa enb_hold hold vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_pb enb_hold s1_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_na enb_hold hold hold_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMhold_nb hold_mid s1_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_pa enb_s2f s2f vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_pb enb_s2f enb_hold vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_na enb_s2f s2f s2f_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2f_nb s2f_mid enb_hold vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_pa enb_s2s s2s vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_pb enb_s2s enb_hold vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_na enb_s2s s2s s2s_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMs2s_nb s2s_mid enb_hold vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* KEEPER CLOCK
* pclk_b = rst_int and not (clk or hold). The keeper pumps on every tick of the reset phase outside
* hold and all through rst_n low, and rests with one plate up during hold, so its edges stay off
* vcm while the ADC samples. pclk stands still while the integrator integrates.
XMpclkb_pa pclkb_mid ph1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpclkb_pb pclk_b hold pclkb_mid vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpclkb_na pclk_b ph1 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMpclkb_nb pclk_b hold vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMpclk_p pclk pclk_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMpclk_n pclk pclk_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* CMFB PHASES
* ph1 = clk or not rst_int. Each phase waits for the other's enable to have been high for an RC
* delay, which covers the other gate's fall and sets the dead time.
XMph1b_pa ph1b_mid clk vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMph1b_pb ph1_b enb_rst ph1b_mid vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMph1b_na ph1_b clk vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMph1b_nb ph1_b enb_rst vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMph1_p ph1 ph1_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMph1_n ph1 ph1_b vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMcm1_pa enb_cm1 ph1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm1_pb enb_cm1 off_cm2 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm1_na enb_cm1 ph1 cm1_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm1_nb cm1_mid off_cm2 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm2_pa enb_cm2 ph1_b vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm2_pb enb_cm2 off_cm1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm2_na enb_cm2 ph1_b cm2_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcm2_nb cm2_mid off_cm1 vssl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XRdly1 enb_cm1 off_cm1 vss sky130_fd_pr__res_high_po W=0.35 L=70 m=1 ; about 65 kOhm
XCdly1 off_cm1 vssl sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1 ; 1.4 ns with the gate load
XRdly2 enb_cm2 off_cm2 vss sky130_fd_pr__res_high_po W=0.35 L=70 m=1
XCdly2 off_cm2 vssl sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1

* BOOSTERS
* Cb is about twice each load, wiring of the drawn core included, so every gate settles near
* 1.7 vreg.
Xb_rst vss vddl vssl vreg enb_rst g_rst booster cb=23 wpass=12 wlift=16 wpull=2 ; 230 fF of reset switches and route, and a pull-down slow enough for Cb's top plate to follow the gate down
Xk_rst vss vreg vcm pclk pclk_b enb_rst g_rst keeper cp=8 ; 128 fF a side against about 1.2 pF on g_rst
Xb_cm1 vss vddl vssl vreg enb_cm1 g_cm1 booster cb=14 wpass=8 wlift=12 wpull=3 wchg=2 ; four 1 um refresh switches, route and Cfix, Cb recharged within a half tick
Xb_cm2 vss vddl vssl vreg enb_cm2 g_cm2 booster cb=14 wpass=8 wlift=12 wpull=3 wchg=2
* The four refresh switches on each CMFB gate are only about 10 fF, so the route would set the
* level. A fixed load on each gate narrows the spread between the bare switches and a long route.
XCfix_cm1 g_cm1 vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 m=1 ; 40 fF
XCfix_cm2 g_cm2 vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 m=1
Xb_s2f vss vddl vssl vreg enb_s2f g_s2f booster cb=12 wpass=6 wlift=8 wpull=1 ; two 10 um S2F and route, a slow fall so that g_s2s dips little through the core's 15 fF
Xb_s2s vss vddl vssl vreg enb_s2s g_s2s booster cb=12 wpass=6 wlift=8 wpull=3 ; Mlift holds the plate, so the 15 fF from g_s2f in the core moves the gate by little
Xb_s3 vss vddl vssl vreg enb_hold g_s3 booster cb=14 wpass=6 wlift=8 wpull=3 ; two 8 um S3 and the core's 40 fF of wiring
Xb_s4 vss vddl vssl vreg enb_hold g_s4 booster cb=14 wpass=6 wlift=8 wpull=3 ; two 8 um S4 and route

* WIRING
Cw_vreg vreg vss 20f ; 100 um rail to the seven boosters
.ends drivers
