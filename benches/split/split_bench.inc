* SUPPLIES
Vdd vdd 0 {vdd}
Vcm_src vcm_src 0 0.8
Rcm vcm_src vcm 100

* SEQUENCER PULSES
* The sequencer's registered phases, 2 ns after the clock edge, through 50 Ohm each.
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 19n 40n)
Vrst rst_src 0 PULSE(0 {vdd} 1562n 1n 1n 679n 2000n)
Vs1 s1_src 0 PULSE(0 {vdd} 2n 1n 1n 1519n 2000n)
Vs2s s2s_src 0 PULSE(0 {vdd} 2n 1n 1n 1479n 2000n)
Vs2f s2f_src 0 PULSE(0 {vdd} 2n 1n 1n 1399n 2000n)
Vhold hold_src 0 PULSE(0 {vdd} 1562n 1n 1n 399n 2000n)
Vadc adc_src 0 PULSE(0 {vdd} 1442n 1n 1n 119n 2000n)
Rclk clk_src clk 50
Rrst rst_src rst_int 50
Rs1 s1_src s1 50
Rs2s s2s_src s2s 50
Rs2f s2f_src s2f 50
Rhold hold_src hold 50
Radc adc_src adc_rst 50

* INTEGRATOR OUTPUTS
* A warm-up frame at zero, then frames at zero, half and full scale (-0.5 V differential), each
* ramped over the integrate ticks and reset at tick 39 as the integrator does.
Vout_p out_p_src 0 PWL(0n 0.8 4280n 0.8 5280n 0.675 5560n 0.675 5580n 0.8 6280n 0.8 7280n 0.55 7560n 0.55 7580n 0.8)
Vout_n out_n_src 0 PWL(0n 0.8 4280n 0.8 5280n 0.925 5560n 0.925 5580n 0.8 6280n 0.8 7280n 1.05 7560n 1.05 7580n 0.8)
Rout_p out_p_src out_p 10
Rout_n out_n_src out_n 10

* GATE DRIVE
Xdrv vdd 0 vcm clk rst_int s1 s2s s2f hold g_rst g_cm1 g_cm2 g_s2f g_s2s g_s3 g_s4 drivers
Xboot vdd 0 s1 out_p out_n g1_p g1_n bootstrap
Cl_rst g_rst 0 200f
Cl_cm1 g_cm1 0 60f
Cl_cm2 g_cm2 0 60f
.include $ROOT/circuits/drivers.spice
.include $ROOT/circuits/bootstrap.spice

* ADC LOAD
CLp hold_p 0 2p
CLn hold_n 0 2p
XMadc_inv_n adc_rst_b adc_rst 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMadc_inv_p adc_rst_b adc_rst vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMadc_np hold_p adc_rst vcm 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMadc_pp hold_p adc_rst_b vcm vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMadc_nn hold_n adc_rst vcm 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMadc_pn hold_n adc_rst_b vcm vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

.tran 0.5n 8100n

.control
set wr_singlescale
set wr_vecnames
save v(hold_p) v(hold_n) v(hold) v(out_p) v(out_n) v(xsmp.cm_p) v(xsmp.cm_n) v(vcm)
run
wrdata split.tsv v(hold_p) v(hold_n) v(hold) v(out_p) v(out_n)

* PLATE STEPS
* Each common-mode plate against vcm 1515 ns into the frame, after S2S has opened (1482 ns) and
* before S1 does (1522 ns), in the zero frame and the full-scale frame.
let step_p = v(xsmp.cm_p) - v(vcm)
let step_n = v(xsmp.cm_n) - v(vcm)
meas tran plate_zero_p find step_p at=3515n
meas tran plate_zero_n find step_n at=3515n
meas tran plate_full_p find step_p at=7515n
meas tran plate_full_n find step_n at=7515n
let plate_zero_p_mv = 1e3*plate_zero_p
let plate_zero_n_mv = 1e3*plate_zero_n
let plate_full_p_mv = 1e3*plate_full_p
let plate_full_n_mv = 1e3*plate_full_n
print plate_zero_p_mv plate_zero_n_mv plate_full_p_mv plate_full_n_mv

* HELD COMMON MODE
* The pedestal that both sides share, at the end of the zero frame's hold.
let held_cm = (v(hold_p) + v(hold_n))/2 - v(vcm)
meas tran held_cm_zero find held_cm at=3955n
let held_cm_zero_mv = 1e3*held_cm_zero
print held_cm_zero_mv
.endc
