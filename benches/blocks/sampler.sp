sampler ramp bench

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm_src vcm_src 0 0.8
Rcm vcm_src vcm 100

* SEQUENCER STAND-IN
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n 19n 40n)
Vrst rst_int 0 PULSE(0 {vdd} 1562n 1n 1n 679n 2000n)
Vs1 s1 0 PULSE(0 {vdd} 2n 1n 1n 1519n 2000n)
Vs2s s2s 0 PULSE(0 {vdd} 2n 1n 1n 1479n 2000n)
Vs2f s2f 0 PULSE(0 {vdd} 2n 1n 1n 1399n 2000n)
Vhold hold 0 PULSE(0 {vdd} 1562n 1n 1n 399n 2000n)

* DIFFERENTIAL SOURCE
* out_p - out_n steps from 0 to -0.5 V over frames 1 to 17, ramped as the integrator would.
Vout_p out_p_src 0 PWL(0n 0.8 280n 0.8 1280n 0.8 1560n 0.8 1580n 0.8 2280n 0.8 3280n 0.8 3560n 0.8 3580n 0.8 4280n 0.8 5280n 0.784375 5560n 0.784375 5580n 0.8 6280n 0.8 7280n 0.76875 7560n 0.76875 7580n 0.8 8280n 0.8 9280n 0.753125 9560n 0.753125 9580n 0.8 10280n 0.8 11280n 0.7375 11560n 0.7375 11580n 0.8 12280n 0.8 13280n 0.721875 13560n 0.721875 13580n 0.8 14280n 0.8 15280n 0.70625 15560n 0.70625 15580n 0.8 16280n 0.8 17280n 0.690625 17560n 0.690625 17580n 0.8 18280n 0.8 19280n 0.675 19560n 0.675 19580n 0.8 20280n 0.8 21280n 0.659375 21560n 0.659375 21580n 0.8 22280n 0.8 23280n 0.64375 23560n 0.64375 23580n 0.8 24280n 0.8 25280n 0.628125 25560n 0.628125 25580n 0.8 26280n 0.8 27280n 0.6125 27560n 0.6125 27580n 0.8 28280n 0.8 29280n 0.596875 29560n 0.596875 29580n 0.8 30280n 0.8 31280n 0.58125 31560n 0.58125 31580n 0.8 32280n 0.8 33280n 0.565625 33560n 0.565625 33580n 0.8 34280n 0.8 35280n 0.55 35560n 0.55 35580n 0.8)
Vout_n out_n_src 0 PWL(0n 0.8 280n 0.8 1280n 0.8 1560n 0.8 1580n 0.8 2280n 0.8 3280n 0.8 3560n 0.8 3580n 0.8 4280n 0.8 5280n 0.815625 5560n 0.815625 5580n 0.8 6280n 0.8 7280n 0.83125 7560n 0.83125 7580n 0.8 8280n 0.8 9280n 0.846875 9560n 0.846875 9580n 0.8 10280n 0.8 11280n 0.8625 11560n 0.8625 11580n 0.8 12280n 0.8 13280n 0.878125 13560n 0.878125 13580n 0.8 14280n 0.8 15280n 0.89375 15560n 0.89375 15580n 0.8 16280n 0.8 17280n 0.909375 17560n 0.909375 17580n 0.8 18280n 0.8 19280n 0.925 19560n 0.925 19580n 0.8 20280n 0.8 21280n 0.940625 21560n 0.940625 21580n 0.8 22280n 0.8 23280n 0.95625 23560n 0.95625 23580n 0.8 24280n 0.8 25280n 0.971875 25560n 0.971875 25580n 0.8 26280n 0.8 27280n 0.9875 27560n 0.9875 27580n 0.8 28280n 0.8 29280n 1.00313 29560n 1.00313 29580n 0.8 30280n 0.8 31280n 1.01875 31560n 1.01875 31580n 0.8 32280n 0.8 33280n 1.03438 33560n 1.03438 33580n 0.8 34280n 0.8 35280n 1.05 35560n 1.05 35580n 0.8)
Rout_p out_p_src out_p 10
Rout_n out_n_src out_n 10

* DEVICES UNDER TEST
Xdrv vdd 0 vcm clk rst_int s1 s2s s2f hold g_rst g_cm1 g_cm2 g_s2f g_s2s g_s3 g_s4 drivers
Xboot vdd 0 s1 out_p out_n g1_p g1_n bootstrap
Xsamp 0 vcm out_p out_n hold_p hold_n g1_p g1_n g_s2f g_s2s g_s3 g_s4 sampler
Cl_rst g_rst 0 200f ; integrator reset switches and route
Cl_cm1 g_cm1 0 60f ; CMFB switches and route
Cl_cm2 g_cm2 0 60f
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

.control
save v(hold_p) v(hold_n)
tran 1n 36000n
let held_diff = v(hold_p) - v(hold_n)

* HELD SAMPLES
* read 2 ns before hold falls, and 200 ns after it rises for settling
let held = vector(17)
let settle = vector(17)
let k = 0
while k < 17
  let t_end = (k + 1)*2e-6 + 1.960e-6
  let t_settle = (k + 1)*2e-6 + 1.762e-6
  meas tran held_frame$&k find held_diff at=$&t_end
  meas tran early_frame$&k find held_diff at=$&t_settle
  let held[k] = held_frame$&k
  let settle[k] = abs(early_frame$&k - held_frame$&k)
  let k = k + 1
end

* ENDPOINT FIT
let held_fs_mv = 1000*(held[16] - held[0])
let index = vector(17)
let line = held[0] + (held[16] - held[0])*index/16
let inl_pct = 100*vecmax(abs(held - line))/abs(held[16] - held[0])
let settle_mv = 1000*vecmax(settle)
print held_fs_mv inl_pct settle_mv
.endc
