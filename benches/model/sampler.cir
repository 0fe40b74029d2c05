OvalSense model bench: sampler core injection at five held levels, frames of 16 ticks
.param tick=40n frame={16*tick}

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm_src vcm_src 0 0.8
Rcm vcm_src vcm 100

* SEQUENCER PULSES
* The sequencer's registered phases, 2 ns after the clock edge, through 50 Ohm each. The frame
* keeps the channel's order and spacing of edges from the opening of S2F (tick 4 here, 35 in the
* channel) to the start of the hold, cuts the integrate phase, which the sampler does not see, and
* holds for 280 ns where the channel holds for 400 ns.
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 19n 40n)
Vrst rst_src 0 PULSE(0 {vdd} 322n 1n 1n 359n {frame})
Vs1 s1_src 0 PULSE(0 {vdd} 2n 1n 1n 279n {frame})
Vs2s s2s_src 0 PULSE(0 {vdd} 2n 1n 1n 239n {frame})
Vs2f s2f_src 0 PULSE(0 {vdd} 2n 1n 1n 159n {frame})
Vhold hold_src 0 PULSE(0 {vdd} 322n 1n 1n 279n {frame})
Vadc adc_src 0 PULSE(0 {vdd} 202n 1n 1n 119n {frame})
Rclk clk_src clk 50
Rrst rst_src rst_int 50
Rs1 s1_src s1 50
Rs2s s2s_src s2s 50
Rs2f s2f_src s2f 50
Rhold hold_src hold 50
Radc adc_src adc_rst 50

* INTEGRATOR OUTPUTS
* 0, -0.125, -0.25, -0.375 and -0.5 V differential, one a frame, each ramped from tick 1 to tick 3
* and returned to vcm at tick 8 as the integrator's reset does. The first frame, at zero, also
* lets the boosters and bootstraps settle.
Vout_p out_p_src 0 PWL(0n 0.8 680n 0.8 760n 0.7375 960n 0.7375 980n 0.8 1320n 0.8 1400n 0.675 1600n 0.675
+ 1620n 0.8 1960n 0.8 2040n 0.6125 2240n 0.6125 2260n 0.8 2600n 0.8 2680n 0.55 2880n 0.55
+ 2900n 0.8)
Vout_n out_n_src 0 PWL(0n 0.8 680n 0.8 760n 0.8625 960n 0.8625 980n 0.8 1320n 0.8 1400n 0.925 1600n 0.925
+ 1620n 0.8 1960n 0.8 2040n 0.9875 2240n 0.9875 2260n 0.8 2600n 0.8 2680n 1.05 2880n 1.05
+ 2900n 0.8)
Rout_p out_p_src out_p 10
Rout_n out_n_src out_n 10

* GATE DRIVE
* The channel's own drivers and S1 bootstraps; the integrator-side outputs carry the loads of
* the reset and CMFB switches that they drive in the channel.
Xdrv vdd 0 vcm clk rst_int s1 s2s s2f hold g_rst g_cm1 g_cm2 g_s2f g_s2s g_s3 g_s4 drivers
Xboot vdd 0 s1 out_p out_n g1_p g1_n bootstrap
Cl_rst g_rst 0 200f
Cl_cm1 g_cm1 0 60f
Cl_cm2 g_cm2 0 60f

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

.tran 0.5n {5*frame + 100n}

.control
set wr_singlescale
set wr_vecnames
save v(hold_p) v(hold_n) v(hold) v(out_p) v(out_n)
run
wrdata sampler.tsv v(hold_p) v(hold_n) v(hold) v(out_p) v(out_n)
.endc
