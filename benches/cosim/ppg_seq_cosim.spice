.subckt ppg_seq vdd vss clk rst_n rst_int led s1 s2s s2f hold adc_rst

* INPUT BRIDGES
aclk [clk rst_n] [clk_d rst_n_d] seq_in
.model seq_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)

* RTL
aseq [clk_d rst_n_d] [rst_int_d led_d s1_d s2s_d s2f_d hold_d adc_rst_d] seq_rtl
.model seq_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ppg_seq_cosim.vvp"])

* OUTPUT BRIDGES
* The bridge levels are fixed, so each output is rebuffered by two inverters on vdd. The outputs then
* follow the supply during its ramp and drive the channel with a cell-like source impedance.
aout [rst_int_d led_d s1_d s2s_d s2f_d hold_d adc_rst_d] [rst_int_b led_b s1_b s2s_b s2f_b hold_b adc_rst_b] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.3n t_fall=0.3n)
Xb1 rst_int_b rst_int vdd vss seq_buffer
Xb2 led_b led vdd vss seq_buffer
Xb3 s1_b s1 vdd vss seq_buffer
Xb4 s2s_b s2s vdd vss seq_buffer
Xb5 s2f_b s2f vdd vss seq_buffer
Xb6 hold_b hold vdd vss seq_buffer
Xb7 adc_rst_b adc_rst vdd vss seq_buffer
.ends ppg_seq

* BUFFER
* Two inverters of about a 2x standard cell's strength.
.subckt seq_buffer in out vdd vss
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends seq_buffer
