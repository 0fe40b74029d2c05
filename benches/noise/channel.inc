* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Iref vdd iref {iref}                 $ 10 uA unless the corner's params set it
Vcm vcm_source 0 0.8
Rcm vcm_source vcm 100

* TRIM AND LED
* Typical code: five units, sign 0.
Vled led 0 {vdd*led_on}
Vtrim5 trim5 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 {vdd}

* BLOCKS
Xbias vdd 0 iref ib_dac bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref vcm biasgen
Xint vdd 0 vcm pd_p pd_n out_p out_n g_rst g_cm1 g_cm2 bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref out_p out_n integrator
Xdac vdd 0 vcm pd_p pd_n ib_dac led trim5 trim4 trim3 trim2 trim1 trim0 trimdac
Xboot vdd 0 s1 out_p out_n g1_p g1_n bootstrap
Xsmp 0 vcm out_p out_n hold_p hold_n g1_p g1_n g_s2f g_s2s g_s3 g_s4 sampler

* PHOTODIODE
* Iin is the input source that .noise requires. It carries no DC and adds no noise.
Cpd pd_p pd_n 4p
Cpad_p pd_p 0 1p $ pad and protection
Cpad_n pd_n 0 1p
Iin pd_p pd_n dc 0 ac 1

* ADC LOAD
* The reset transmission gate stays open, so only its junctions load the held node.
CLp hold_p adc_ref 2p
CLn hold_n adc_ref 2p
Vadc adc_ref 0 0
Vadc_rst adc_rst 0 0
Vadc_rst_b adc_rst_b 0 {vdd}
XMadc_np hold_p adc_rst vcm 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMadc_pp hold_p adc_rst_b vcm vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMadc_nn hold_n adc_rst vcm 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMadc_pn hold_n adc_rst_b vcm vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* BENCH DC PATHS
* Every path is noiseless (noisy=0), because a real one would put its own kT/C on the
* capacitors it bridges.
Rfeedback_p pd_p out_n 1G noisy=0
Rfeedback_n pd_n out_p 1G noisy=0

* Sense caps hold vcm - cmfb_ref, the charge the refresh leaves there
Rsense_p out_p sense_p 100Meg noisy=0
Esense_p sense_p xint.cmfb vcm cmfb_ref 1
Rsense_n out_n sense_n 100Meg noisy=0
Esense_n sense_n xint.cmfb vcm cmfb_ref 1

* S1 bootstrap caps hold vdd
Vboot_p boot_p xboot.xp.bot {vdd}
Rboot_p boot_p xboot.xp.top 1G noisy=0
Vboot_n boot_n xboot.xn.bot {vdd}
Rboot_n boot_n xboot.xn.top 1G noisy=0

* Held nodes
Rhold_p hold_p vcm 1G noisy=0
Rhold_n hold_n vcm 1G noisy=0
