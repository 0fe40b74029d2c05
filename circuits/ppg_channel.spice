.subckt ppg_channel vdd vss iref vcm pd_p pd_n hold_p hold_n trim5 trim4 trim3 trim2 trim1 trim0 clk rst_n led hold adc_rst

* BIAS
Xbias vdd vss iref ib_dac bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref vcm biasgen

* INTEGRATOR
* The OTA drains come out as ota_p/ota_n so that a stability bench can break the loop there.
Xint vdd vss vcm pd_p pd_n out_p out_n g_rst g_cm1 g_cm2 bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref out_p out_n integrator

* TRIM DAC
Xdac vdd vss vcm pd_p pd_n ib_dac led trim5 trim4 trim3 trim2 trim1 trim0 trimdac

* SEQUENCER AND DRIVERS
Xseq vdd vss clk rst_n rst_int led s1 s2s s2f hold adc_rst ppg_seq
Xdrv vdd vss vcm clk rst_int s1 s2s s2f hold g_rst g_cm1 g_cm2 g_s2f g_s2s g_s3 g_s4 drivers

* SAMPLER
* The core is drawn; the S1 bootstraps stay schematic beside it.
Xboot vdd vss s1 out_p out_n g1_p g1_n bootstrap
Xsmp vss vcm out_p out_n hold_p hold_n g1_p g1_n g_s2f g_s2s g_s3 g_s4 sampler

.ends ppg_channel
