* REFERENCE AND CLOCK
* The deck sets tick, t_release, the reference levels and the trim parameters, and feeds vdd and iref.
Vcm vcm_src 0 PWL(0 {vcm_start} {vcm_rise} {vcm_level})
Rcm vcm_src vcm 100
* The clock's driver sits on the channel's supply, so its level follows vdd, which the start-up
* deck ramps from zero. A full clock on an unpowered channel put 1.98 V across the clock inverter.
Vclk clk_unit 0 PULSE(0 1 {tick/2} 0.5n 0.5n {tick/2-0.5n} {tick})
Bclk clk_src 0 V = v(clk_unit)*v(vdd)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 {t_release} 0 {t_release+0.5n} {vdd})
Rrst rst_src rst_n 50

* TRIM PINS
Vtrim5 trim5_src 0 {trim5*vdd}
Vtrim4 trim4_src 0 {trim4*vdd}
Vtrim3 trim3_src 0 {trim3*vdd}
Vtrim2 trim2_src 0 {trim2*vdd}
Vtrim1 trim1_src 0 {trim1*vdd}
Vtrim0 trim0_src 0 {trim0*vdd}
Rtrim5 trim5_src trim5 1k
Rtrim4 trim4_src trim4 1k
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k

* PHOTODIODE
* Junction capacitance and dark current; the deck adds the photocurrent. Cathode on pd_p.
Cpd pd_p pd_n 4p
Idark pd_p pd_n {idark}
Cpad_p pd_p 0 1p $ pad and protection
Cpad_n pd_n 0 1p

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

* FLAG LOADS
Cled led 0 20f
Chold hold 0 20f

* CHANNEL
Xdut vdd 0 iref vcm pd_p pd_n hold_p hold_n trim5 trim4 trim3 trim2 trim1 trim0 clk rst_n led hold adc_rst ppg_channel
.include $ROOT/circuits/ppg_channel.spice
