drivers and sampler block bench

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm_src vcm_src 0 0.8
Rcm vcm_src vcm 100

* SEQUENCER STAND-IN
* Phases change 2 ns after the clock edge that starts their tick, as from registered outputs.
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n 19n 40n)
Vrst rst_int 0 PULSE(0 {vdd} 1562n 1n 1n 679n 2000n)
Vs1 s1 0 PULSE(0 {vdd} 2n 1n 1n 1519n 2000n)
Vs2s s2s 0 PULSE(0 {vdd} 2n 1n 1n 1479n 2000n)
Vs2f s2f 0 PULSE(0 {vdd} 2n 1n 1n 1399n 2000n)
Vhold hold 0 PULSE(0 {vdd} 1562n 1n 1n 399n 2000n)

* INTEGRATOR OUTPUTS
* Three frames: no signal, out_p to 0.52 V and out_n to 1.08 V, then the reverse.
Vout_p out_p_src 0 PWL(0n 0.8 280n 0.8 1280n 0.8 1560n 0.8 1580n 0.8 2280n 0.8 3280n 0.52 3560n 0.52 3580n 0.8 4280n 0.8 5280n 1.08 5560n 1.08 5580n 0.8)
Vout_n out_n_src 0 PWL(0n 0.8 280n 0.8 1280n 0.8 1560n 0.8 1580n 0.8 2280n 0.8 3280n 1.08 3560n 1.08 3580n 0.8 4280n 0.8 5280n 0.52 5560n 0.52 5580n 0.8)
Rout_p out_p_src out_p 10
Rout_n out_n_src out_n 10

* DEVICES UNDER TEST
Xdrv vdd 0 vcm clk rst_int s1 s2s s2f hold g_rst g_cm1 g_cm2 g_s2f g_s2s g_s3 g_s4 drivers
Xboot vdd 0 s1 out_p out_n g1_p g1_n bootstrap
Xsamp 0 vcm out_p out_n hold_p hold_n g1_p g1_n g_s2f g_s2s g_s3 g_s4 sampler

* GATE LOADS AND ROUTES
Cl_rst g_rst 0 200f ; two 30/0.15 reset switches and 300 um of route
Cl_cm1 g_cm1 0 60f ; four 2/0.15 CMFB switches and 200 um of route
Cl_cm2 g_cm2 0 60f ; four 2/0.15 CMFB switches and 200 um of route
Cr_s2f g_s2f 0 20f ; 100 um to the sampler
Cr_s2s g_s2s 0 20f ; 100 um to the sampler
Cr_s3 g_s3 0 20f ; 100 um to the sampler
Cr_s4 g_s4 0 20f ; 100 um to the sampler

* ADC LOAD
Cadc_p hold_p 0 2p
Cadc_n hold_n 0 2p
Cr_hold_p hold_p 0 30f ; 150 um to the ADC
Cr_hold_n hold_n 0 30f
Vadc_rst adc_rst 0 PULSE(0 {vdd} 1442n 1n 1n 119n 2000n)
Vadc_rstb adc_rstb 0 PULSE({vdd} 0 1442n 1n 1n 119n 2000n)
XMadc_n_p hold_p adc_rst vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1
XMadc_p_p hold_p adc_rstb vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1
XMadc_n_n hold_n adc_rst vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1
XMadc_p_n hold_n adc_rstb vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1

* ON-RESISTANCE REPLICAS
* Each replica has the size of its sampler or reset switch and sees 10 mV from drain to source.
* Its gate source is set after the transient to the boosted level measured there, and an
* operating point then gives the resistance at 0.52, 0.80 and 1.08 V (the reset switch at 0.80 V).
Vrg_rst rg_rst 0 0
Vrd_rst rd_rst 0 0.8
Vrs_rst rs_rst 0 0.79
XMr_rst rd_rst rg_rst rs_rst 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
Vrg_s1_lo rg_s1_lo 0 0
Vrd_s1_lo rd_s1_lo 0 0.52
Vrs_s1_lo rs_s1_lo 0 0.51
XMr_s1_lo rd_s1_lo rg_s1_lo rs_s1_lo 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vrg_s1_mid rg_s1_mid 0 0
Vrd_s1_mid rd_s1_mid 0 0.8
Vrs_s1_mid rs_s1_mid 0 0.79
XMr_s1_mid rd_s1_mid rg_s1_mid rs_s1_mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vrg_s1_hi rg_s1_hi 0 0
Vrd_s1_hi rd_s1_hi 0 1.08
Vrs_s1_hi rs_s1_hi 0 1.07
XMr_s1_hi rd_s1_hi rg_s1_hi rs_s1_hi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vrg_s2f_lo rg_s2f_lo 0 0
Vrd_s2f_lo rd_s2f_lo 0 0.52
Vrs_s2f_lo rs_s2f_lo 0 0.51
XMr_s2f_lo rd_s2f_lo rg_s2f_lo rs_s2f_lo 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vrg_s2f_mid rg_s2f_mid 0 0
Vrd_s2f_mid rd_s2f_mid 0 0.8
Vrs_s2f_mid rs_s2f_mid 0 0.79
XMr_s2f_mid rd_s2f_mid rg_s2f_mid rs_s2f_mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vrg_s2f_hi rg_s2f_hi 0 0
Vrd_s2f_hi rd_s2f_hi 0 1.08
Vrs_s2f_hi rs_s2f_hi 0 1.07
XMr_s2f_hi rd_s2f_hi rg_s2f_hi rs_s2f_hi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vrg_s2s_lo rg_s2s_lo 0 0
Vrd_s2s_lo rd_s2s_lo 0 0.52
Vrs_s2s_lo rs_s2s_lo 0 0.51
XMr_s2s_lo rd_s2s_lo rg_s2s_lo rs_s2s_lo 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Vrg_s2s_mid rg_s2s_mid 0 0
Vrd_s2s_mid rd_s2s_mid 0 0.8
Vrs_s2s_mid rs_s2s_mid 0 0.79
XMr_s2s_mid rd_s2s_mid rg_s2s_mid rs_s2s_mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Vrg_s2s_hi rg_s2s_hi 0 0
Vrd_s2s_hi rd_s2s_hi 0 1.08
Vrs_s2s_hi rs_s2s_hi 0 1.07
XMr_s2s_hi rd_s2s_hi rg_s2s_hi rs_s2s_hi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Vrg_s3_lo rg_s3_lo 0 0
Vrd_s3_lo rd_s3_lo 0 0.52
Vrs_s3_lo rs_s3_lo 0 0.51
XMr_s3_lo rd_s3_lo rg_s3_lo rs_s3_lo 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
Vrg_s3_mid rg_s3_mid 0 0
Vrd_s3_mid rd_s3_mid 0 0.8
Vrs_s3_mid rs_s3_mid 0 0.79
XMr_s3_mid rd_s3_mid rg_s3_mid rs_s3_mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
Vrg_s3_hi rg_s3_hi 0 0
Vrd_s3_hi rd_s3_hi 0 1.08
Vrs_s3_hi rs_s3_hi 0 1.07
XMr_s3_hi rd_s3_hi rg_s3_hi rs_s3_hi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
Vrg_s4_lo rg_s4_lo 0 0
Vrd_s4_lo rd_s4_lo 0 0.52
Vrs_s4_lo rs_s4_lo 0 0.51
XMr_s4_lo rd_s4_lo rg_s4_lo rs_s4_lo 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
Vrg_s4_mid rg_s4_mid 0 0
Vrd_s4_mid rd_s4_mid 0 0.8
Vrs_s4_mid rs_s4_mid 0 0.79
XMr_s4_mid rd_s4_mid rg_s4_mid rs_s4_mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
Vrg_s4_hi rg_s4_hi 0 0
Vrd_s4_hi rd_s4_hi 0 1.08
Vrs_s4_hi rs_s4_hi 0 1.07
XMr_s4_hi rd_s4_hi rg_s4_hi rs_s4_hi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

.control
* every node is saved, because the stress measures read the internal ones
tran 1n 6u

* BOOSTED LEVELS
meas tran g_rst_hi_v max v(g_rst) from=2u to=6u
meas tran g_cm1_hi_v max v(g_cm1) from=2u to=6u
meas tran g_cm2_hi_v max v(g_cm2) from=2u to=6u
meas tran g_s2f_hi_v max v(g_s2f) from=2u to=6u
meas tran g_s2s_hi_v max v(g_s2s) from=2u to=6u
meas tran g_s3_hi_v max v(g_s3) from=2u to=6u
meas tran g_s4_hi_v max v(g_s4) from=2u to=6u
meas tran g_s1_p_hi_v max v(g1_p) from=2u to=6u
meas tran cm1_early find v(g_cm1) at=2.30u
meas tran cm1_late find v(g_cm1) at=3.55u
let g_cm1_droop_mv = 1000*(cm1_early - cm1_late)
meas tran s2s_early find v(g_s2s) at=2.05u
meas tran s2s_late find v(g_s2s) at=3.47u
let g_s2s_droop_mv = 1000*(s2s_early - s2s_late)
print g_cm1_droop_mv g_s2s_droop_mv

* EDGES
* 10 to 90 % of the supply, first edges of the second frame
meas tran vdd_level avg v(vdd) from=2u to=6u
let edge_lo = 0.1*vdd_level
let edge_hi = 0.9*vdd_level
meas tran rise_rst trig v(g_rst) val=$&edge_lo td=2.1u rise=1 targ v(g_rst) val=$&edge_hi td=2.1u rise=1
meas tran fall_rst trig v(g_rst) val=$&edge_hi td=2.1u fall=1 targ v(g_rst) val=$&edge_lo td=2.1u fall=1
meas tran rise_cm1 trig v(g_cm1) val=$&edge_lo td=3.5u rise=1 targ v(g_cm1) val=$&edge_hi td=3.5u rise=1
meas tran fall_cm1 trig v(g_cm1) val=$&edge_hi td=3.5u fall=1 targ v(g_cm1) val=$&edge_lo td=3.5u fall=1
meas tran rise_cm2 trig v(g_cm2) val=$&edge_lo td=3.5u rise=1 targ v(g_cm2) val=$&edge_hi td=3.5u rise=1
meas tran fall_cm2 trig v(g_cm2) val=$&edge_hi td=3.5u fall=1 targ v(g_cm2) val=$&edge_lo td=3.5u fall=1
meas tran rise_s2f trig v(g_s2f) val=$&edge_lo td=2u rise=1 targ v(g_s2f) val=$&edge_hi td=2u rise=1
meas tran fall_s2f trig v(g_s2f) val=$&edge_hi td=2u fall=1 targ v(g_s2f) val=$&edge_lo td=2u fall=1
meas tran rise_s2s trig v(g_s2s) val=$&edge_lo td=2u rise=1 targ v(g_s2s) val=$&edge_hi td=2u rise=1
meas tran fall_s2s trig v(g_s2s) val=$&edge_hi td=2u fall=1 targ v(g_s2s) val=$&edge_lo td=2u fall=1
meas tran rise_s3 trig v(g_s3) val=$&edge_lo td=2u rise=1 targ v(g_s3) val=$&edge_hi td=2u rise=1
meas tran fall_s3 trig v(g_s3) val=$&edge_hi td=2u fall=1 targ v(g_s3) val=$&edge_lo td=2u fall=1
meas tran rise_s4 trig v(g_s4) val=$&edge_lo td=2u rise=1 targ v(g_s4) val=$&edge_hi td=2u rise=1
meas tran fall_s4 trig v(g_s4) val=$&edge_hi td=2u fall=1 targ v(g_s4) val=$&edge_lo td=2u fall=1
meas tran rise_s1 trig v(g1_p) val=$&edge_lo td=2u rise=1 targ v(g1_p) val=$&edge_hi td=2u rise=1
meas tran fall_s1 trig v(g1_p) val=$&edge_hi td=2u fall=1 targ v(g1_p) val=$&edge_lo td=2u fall=1
let edge_rise_max_ns = 1e9*max(max(max(max(max(max(max(rise_rst, rise_cm1), rise_cm2), rise_s2f), rise_s2s), rise_s3), rise_s4), rise_s1)
let edge_fall_max_ns = 1e9*max(max(max(max(max(max(max(fall_rst, fall_cm1), fall_cm2), fall_s2f), fall_s2s), fall_s3), fall_s4), fall_s1)
print edge_rise_max_ns edge_fall_max_ns
* dead time of the CMFB phases at 10 % of the supply, both directions
meas tran dead_12 trig v(g_cm1) val=$&edge_lo td=3.5u fall=1 targ v(g_cm2) val=$&edge_lo td=3.5u rise=1
meas tran dead_21 trig v(g_cm2) val=$&edge_lo td=3.5u fall=1 targ v(g_cm1) val=$&edge_lo td=3.5u rise=1
let cm_dead_min_ns = 1e9*min(dead_12, dead_21)
print cm_dead_min_ns

* SWITCH STRESS
* Source is the vcm, integrator or held side of each switch, drain the plate side.
let vgs_s1_p_t = v(g1_p) - v(out_p)
let vgd_s1_p_t = v(g1_p) - v(xsamp.sig_p)
meas tran gs_s1_p max vgs_s1_p_t from=2u to=6u
meas tran gd_s1_p max vgd_s1_p_t from=2u to=6u
let vgs_s1_n_t = v(g1_n) - v(out_n)
let vgd_s1_n_t = v(g1_n) - v(xsamp.sig_n)
meas tran gs_s1_n max vgs_s1_n_t from=2u to=6u
meas tran gd_s1_n max vgd_s1_n_t from=2u to=6u
let vgs_s1_max_v = max(gs_s1_p, gs_s1_n)
let vgd_s1_max_v = max(gd_s1_p, gd_s1_n)
print vgs_s1_max_v vgd_s1_max_v
let vgs_s2f_p_t = v(g_s2f) - v(vcm)
let vgd_s2f_p_t = v(g_s2f) - v(xsamp.cm_p)
meas tran gs_s2f_p max vgs_s2f_p_t from=2u to=6u
meas tran gd_s2f_p max vgd_s2f_p_t from=2u to=6u
let vgs_s2f_n_t = v(g_s2f) - v(vcm)
let vgd_s2f_n_t = v(g_s2f) - v(xsamp.cm_n)
meas tran gs_s2f_n max vgs_s2f_n_t from=2u to=6u
meas tran gd_s2f_n max vgd_s2f_n_t from=2u to=6u
let vgs_s2f_max_v = max(gs_s2f_p, gs_s2f_n)
let vgd_s2f_max_v = max(gd_s2f_p, gd_s2f_n)
print vgs_s2f_max_v vgd_s2f_max_v
let vgs_s2s_p_t = v(g_s2s) - v(vcm)
let vgd_s2s_p_t = v(g_s2s) - v(xsamp.r1_p)
meas tran gs_s2s_p max vgs_s2s_p_t from=2u to=6u
meas tran gd_s2s_p max vgd_s2s_p_t from=2u to=6u
let vgs_s2s_n_t = v(g_s2s) - v(vcm)
let vgd_s2s_n_t = v(g_s2s) - v(xsamp.r1_n)
meas tran gs_s2s_n max vgs_s2s_n_t from=2u to=6u
meas tran gd_s2s_n max vgd_s2s_n_t from=2u to=6u
let vgs_s2s_max_v = max(gs_s2s_p, gs_s2s_n)
let vgd_s2s_max_v = max(gd_s2s_p, gd_s2s_n)
print vgs_s2s_max_v vgd_s2s_max_v
let vgs_s3_p_t = v(g_s3) - v(hold_p)
let vgd_s3_p_t = v(g_s3) - v(xsamp.cm_p)
meas tran gs_s3_p max vgs_s3_p_t from=2u to=6u
meas tran gd_s3_p max vgd_s3_p_t from=2u to=6u
let vgs_s3_n_t = v(g_s3) - v(hold_n)
let vgd_s3_n_t = v(g_s3) - v(xsamp.cm_n)
meas tran gs_s3_n max vgs_s3_n_t from=2u to=6u
meas tran gd_s3_n max vgd_s3_n_t from=2u to=6u
let vgs_s3_max_v = max(gs_s3_p, gs_s3_n)
let vgd_s3_max_v = max(gd_s3_p, gd_s3_n)
print vgs_s3_max_v vgd_s3_max_v
let vgs_s4_p_t = v(g_s4) - v(vcm)
let vgd_s4_p_t = v(g_s4) - v(xsamp.sig_p)
meas tran gs_s4_p max vgs_s4_p_t from=2u to=6u
meas tran gd_s4_p max vgd_s4_p_t from=2u to=6u
let vgs_s4_n_t = v(g_s4) - v(vcm)
let vgd_s4_n_t = v(g_s4) - v(xsamp.sig_n)
meas tran gs_s4_n max vgs_s4_n_t from=2u to=6u
meas tran gd_s4_n max vgd_s4_n_t from=2u to=6u
let vgs_s4_max_v = max(gs_s4_p, gs_s4_n)
let vgd_s4_max_v = max(gd_s4_p, gd_s4_n)
print vgs_s4_max_v vgd_s4_max_v
let vgs_max_v = max(max(max(max(vgs_s1_max_v, vgs_s2f_max_v), vgs_s2s_max_v), vgs_s3_max_v), vgs_s4_max_v)
let vgd_max_v = max(max(max(max(vgd_s1_max_v, vgd_s2f_max_v), vgd_s2s_max_v), vgd_s3_max_v), vgd_s4_max_v)
print vgs_max_v vgd_max_v

* GATE STRESS
* Every MOSFET of the three blocks, booster internals included, from the second frame on. The
* measures come from scripts/stress_measures.py through make build.
let stress_from = 2u
.include $ROOT/build/stress_drivers.inc
.include $ROOT/build/stress_bootstrap.inc
.include $ROOT/build/stress_sampler.inc

* LOGIC RAILS
* the smallest inset of each rail from the supply
meas tran drv_vddl_max max v(xdrv.vddl) from=2u to=6u
meas tran drv_vssl_min min v(xdrv.vssl) from=2u to=6u
meas tran boot_vddl_max max v(xboot.vddl) from=2u to=6u
meas tran boot_vssl_min min v(xboot.vssl) from=2u to=6u
let rail_inset_top_mv = 1000*(vdd_level - max(drv_vddl_max, boot_vddl_max))
let rail_inset_bottom_mv = 1000*min(drv_vssl_min, boot_vssl_min)
print rail_inset_top_mv rail_inset_bottom_mv

* POWER
meas tran idd_avg avg i(vdd) from=2u to=6u
let idd_avg_ua = -1e6*idd_avg
print idd_avg_ua

* ON-RESISTANCE
* S1 gets its own bootstrap's gate-source voltage on each level, from frames 0 to 2.
meas tran boot_lo find vgs_s1_p_t at=3.5u
meas tran boot_mid find vgs_s1_p_t at=1.5u
meas tran boot_hi find vgs_s1_p_t at=5.5u
let gate_s1_lo = boot_lo + 0.52
let gate_s1_mid = boot_mid + 0.8
let gate_s1_hi = boot_hi + 1.08
alter @vrg_s1_lo[dc] = gate_s1_lo
alter @vrg_s1_mid[dc] = gate_s1_mid
alter @vrg_s1_hi[dc] = gate_s1_hi
* the other switches take their gate's lowest high level
meas tran gate_s2f min v(g_s2f) from=2.05u to=3.38u
alter @vrg_s2f_lo[dc] = gate_s2f
alter @vrg_s2f_mid[dc] = gate_s2f
alter @vrg_s2f_hi[dc] = gate_s2f
meas tran gate_s2s min v(g_s2s) from=2.05u to=3.46u
alter @vrg_s2s_lo[dc] = gate_s2s
alter @vrg_s2s_mid[dc] = gate_s2s
alter @vrg_s2s_hi[dc] = gate_s2s
meas tran gate_s3 min v(g_s3) from=3.6u to=3.94u
alter @vrg_s3_lo[dc] = gate_s3
alter @vrg_s3_mid[dc] = gate_s3
alter @vrg_s3_hi[dc] = gate_s3
meas tran gate_s4 min v(g_s4) from=3.6u to=3.94u
meas tran gate_rst min v(g_rst) from=3.6u to=4.2u
alter @vrg_rst[dc] = gate_rst
alter @vrg_s4_lo[dc] = gate_s4
alter @vrg_s4_mid[dc] = gate_s4
alter @vrg_s4_hi[dc] = gate_s4
op
let ron_s1_lo_ohm = -0.01/i(vrd_s1_lo)
print ron_s1_lo_ohm
let ron_s1_mid_ohm = -0.01/i(vrd_s1_mid)
print ron_s1_mid_ohm
let ron_s1_hi_ohm = -0.01/i(vrd_s1_hi)
print ron_s1_hi_ohm
let ron_s2f_lo_ohm = -0.01/i(vrd_s2f_lo)
print ron_s2f_lo_ohm
let ron_s2f_mid_ohm = -0.01/i(vrd_s2f_mid)
print ron_s2f_mid_ohm
let ron_s2f_hi_ohm = -0.01/i(vrd_s2f_hi)
print ron_s2f_hi_ohm
let ron_s2s_lo_ohm = -0.01/i(vrd_s2s_lo)
print ron_s2s_lo_ohm
let ron_s2s_mid_ohm = -0.01/i(vrd_s2s_mid)
print ron_s2s_mid_ohm
let ron_s2s_hi_ohm = -0.01/i(vrd_s2s_hi)
print ron_s2s_hi_ohm
let ron_s3_lo_ohm = -0.01/i(vrd_s3_lo)
print ron_s3_lo_ohm
let ron_s3_mid_ohm = -0.01/i(vrd_s3_mid)
print ron_s3_mid_ohm
let ron_s3_hi_ohm = -0.01/i(vrd_s3_hi)
print ron_s3_hi_ohm
let ron_s4_lo_ohm = -0.01/i(vrd_s4_lo)
print ron_s4_lo_ohm
let ron_s4_mid_ohm = -0.01/i(vrd_s4_mid)
print ron_s4_mid_ohm
let ron_s4_hi_ohm = -0.01/i(vrd_s4_hi)
print ron_s4_hi_ohm
* the integrator's reset switch, with both its nodes near vcm as in the reset phase
let ron_rst_ohm = -0.01/i(vrd_rst)
print ron_rst_ohm
let s3_s4_max_ohm = max(max(ron_s3_lo_ohm + ron_s4_lo_ohm, ron_s3_mid_ohm + ron_s4_mid_ohm), ron_s3_hi_ohm + ron_s4_hi_ohm)
print s3_s4_max_ohm
.endc
