Drawn sampler core: 9-step held transfer at 500 kS/s from a low-impedance source
.param frame=2000n

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm_src vcm_src 0 0.8
Rcm vcm_src vcm 100

* SEQUENCER PULSES
* The sequencer's registered phases, 2 ns after the clock edge, through 50 Ohm each.
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 19n 40n)
Vrst rst_src 0 PULSE(0 {vdd} 1562n 1n 1n 679n {frame})
Vs1 s1_src 0 PULSE(0 {vdd} 2n 1n 1n 1519n {frame})
Vs2s s2s_src 0 PULSE(0 {vdd} 2n 1n 1n 1479n {frame})
Vs2f s2f_src 0 PULSE(0 {vdd} 2n 1n 1n 1399n {frame})
Vhold hold_src 0 PULSE(0 {vdd} 1562n 1n 1n 399n {frame})
Vadc adc_src 0 PULSE(0 {vdd} 1442n 1n 1n 119n {frame})
Rclk clk_src clk 50
Rrst rst_src rst_int 50
Rs1 s1_src s1 50
Rs2s s2s_src s2s 50
Rs2f s2f_src s2f 50
Rhold hold_src hold 50
Radc adc_src adc_rst 50

* INTEGRATOR OUTPUTS
* A warm-up frame at zero, then nine levels from 0 to -0.5 V differential, each ramped over the
* integrate ticks and reset at tick 39 as the integrator does.
Vout_p out_p_src 0 PWL(0n 0.8 280n 0.8 1280n 0.8 1560n 0.8 1580n 0.8 2280n 0.8 3280n 0.8 3560n 0.8 3580n 0.8
+ 4280n 0.8 5280n 0.76875 5560n 0.76875 5580n 0.8 6280n 0.8 7280n 0.7375 7560n 0.7375 7580n 0.8
+ 8280n 0.8 9280n 0.70625 9560n 0.70625 9580n 0.8 10280n 0.8 11280n 0.675 11560n 0.675 11580n 0.8
+ 12280n 0.8 13280n 0.64375 13560n 0.64375 13580n 0.8 14280n 0.8 15280n 0.6125 15560n 0.6125 15580n 0.8
+ 16280n 0.8 17280n 0.58125 17560n 0.58125 17580n 0.8 18280n 0.8 19280n 0.55 19560n 0.55 19580n 0.8)
Vout_n out_n_src 0 PWL(0n 0.8 280n 0.8 1280n 0.8 1560n 0.8 1580n 0.8 2280n 0.8 3280n 0.8 3560n 0.8 3580n 0.8
+ 4280n 0.8 5280n 0.83125 5560n 0.83125 5580n 0.8 6280n 0.8 7280n 0.8625 7560n 0.8625 7580n 0.8
+ 8280n 0.8 9280n 0.89375 9560n 0.89375 9580n 0.8 10280n 0.8 11280n 0.925 11560n 0.925 11580n 0.8
+ 12280n 0.8 13280n 0.95625 13560n 0.95625 13580n 0.8 14280n 0.8 15280n 0.9875 15560n 0.9875 15580n 0.8
+ 16280n 0.8 17280n 1.01875 17560n 1.01875 17580n 0.8 18280n 0.8 19280n 1.05 19560n 1.05 19580n 0.8)
Rout_p out_p_src out_p 10
Rout_n out_n_src out_n 10

* GATE DRIVE
* The channel's own drivers and S1 bootstraps. Their integrator-side outputs carry the reset and
* CMFB switches that they drive in the channel.
Xdrv vdd 0 vcm clk rst_int s1 s2s s2f hold g_rst g_cm1 g_cm2 g_s2f g_s2s g_s3 g_s4 drivers
Xboot vdd 0 s1 out_p out_n g1_p g1_n bootstrap
Cl_rst g_rst 0 200f
Cl_cm1 g_cm1 0 60f
Cl_cm2 g_cm2 0 60f
.include $ROOT/circuits/drivers.spice
.include $ROOT/circuits/bootstrap.spice

* SAMPLER CORE
Xsmp 0 vcm out_p out_n hold_p hold_n g1_p g1_n g_s2f g_s2s g_s3 g_s4 sampler

* ADC LOAD
* 2 pF per side, reset to vcm through a transmission gate while adc_rst is high.
CLp hold_p 0 2p
CLn hold_n 0 2p
XMadc_inv_n adc_rst_b adc_rst 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMadc_inv_p adc_rst_b adc_rst vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMadc_np hold_p adc_rst vcm 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMadc_pp hold_p adc_rst_b vcm vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMadc_nn hold_n adc_rst vcm 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMadc_pn hold_n adc_rst_b vcm vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* KLU, as in the ramp deck.
.options klu
.tran 0.5n {10*frame + 100n}

.control
set wr_singlescale
set wr_vecnames
save v(hold_p) v(hold_n) v(hold) v(out_p) v(out_n) v(xsmp.cm_p) v(vcm)
run
rusage all
shell python3 $ROOT/scripts/ngspice_cpu.py
wrdata sampler_ramp.tsv v(hold_p) v(hold_n) v(hold) v(out_p) v(out_n)

* SPLIT-PATH TIME CONSTANT
* After S2F opens (tick 35) its charge on the common-mode plate drains through R1 and S2S alone,
* so the plate's step decays with (R1 + Ron of S2S) times Cs and its parasitics. It is read in the
* last frame from 4 to 16 ns after S2F's input falls: the driver's edge is over by then, and the
* clock's falling edge 2 ns later kicks vcm.
let cm_step = v(xsmp.cm_p) - v(vcm)
meas tran step_early find cm_step at=19406n
meas tran step_late find cm_step at=19418n
let split_tau_ns = 12/ln(abs(step_early/step_late))
print split_tau_ns
.endc
