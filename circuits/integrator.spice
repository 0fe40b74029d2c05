.subckt integrator vdd vss vcm pd_p pd_n out_p out_n g_rst g_cm1 g_cm2 bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref ota_p ota_n

* INPUT PAIR AND TAIL
XM1 fold_n pd_p tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=800 nf=8 ad=232 as=232 pd=1600.58 ps=1600.58 m=1 $ weak inversion, leaves the tail 50 mV of margin at ss_cold
XM2 fold_p pd_n tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=800 nf=8 ad=232 as=232 pd=1600.58 ps=1600.58 m=1 $ matches XM1
XM3 tail bias_tail vss vss sky130_fd_pr__nfet_01v8 L=1 W=300 nf=16 ad=87 as=87 pd=600.58 ps=600.58 m=1 $ 16 fingers, each a copy of the replica tail in biasgen

* FOLDED CASCODE
XM4 fold_p bias_source vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=128 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58 m=1 $ 80 uA at gm/Id near 8, 16 fingers of the source reference in biasgen; L=4 left the cascode too little headroom at 85 C and 1.62 V
XM5 fold_p cmfb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=100 nf=8 ad=29 as=29 pd=200.58 ps=200.58 m=1 $ about 30 uA under CMFB control, short and wide so cmfb stays high enough for the CMFB switches' gates
XM6 fold_n bias_source vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=128 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58 m=1 $ matches XM4
XM7 fold_n cmfb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=100 nf=8 ad=29 as=29 pd=200.58 ps=200.58 m=1 $ matches XM5
XM8 ota_p bias_pcascode fold_p fold_p sky130_fd_pr__pfet_01v8 L=1.75 W=210 nf=8 ad=60.9 as=60.9 pd=420.58 ps=420.58 m=1 $ 40 uA, long for gm/gds at the 1.08 V swing end, no longer because the folding node sets pm_dm; own well
XM9 ota_n bias_pcascode fold_n fold_n sky130_fd_pr__pfet_01v8 L=1.75 W=210 nf=8 ad=60.9 as=60.9 pd=420.58 ps=420.58 m=1 $ matches XM8
XM10 ota_p bias_ncascode sink_p vss sky130_fd_pr__nfet_01v8 L=2 W=80 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1 $ 40 uA, long for gm/gds at the 0.52 V swing end
XM11 sink_p bias_sink vss vss sky130_fd_pr__nfet_01v8 L=8 W=56 nf=8 ad=16.24 as=16.24 pd=112.58 ps=112.58 m=1 $ gm/Id near 9 for a low noise current, eight fingers of the sink reference
XM12 ota_n bias_ncascode sink_n vss sky130_fd_pr__nfet_01v8 L=2 W=80 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1 $ matches XM10
XM13 sink_n bias_sink vss vss sky130_fd_pr__nfet_01v8 L=8 W=56 nf=8 ad=16.24 as=16.24 pd=112.58 ps=112.58 m=1 $ matches XM11

* FEEDBACK AND RESET
XC1 pd_p out_n sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 m=1 $ 4 pF, top plate on the summing node
XC2 pd_n out_p sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 m=1 $ matches XC1
XM14 out_n g_rst pd_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 $ under 200 Ohm at ss_cold with a 2.42 V gate
XM15 out_p g_rst pd_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 $ matches XM14

* DIFFERENTIAL OUTPUT LOAD
* The reset release freezes the summing nodes' noise, and C_sum/Cf carries it to the output about
* three times over. This noiseless load narrows the reset loop's last bandwidth. It also slows the
* integrate loop, whose unity-gain frequency must stay at 4 MHz or more for the output to settle
* by the sampling instant, and ss_hot is the slowest corner. Placed across the outputs, it leaves
* the common-mode loop as it was.
XC8 out_p out_n sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5 m=1 $ 1.3 pF, half the 2.6 pF across the outputs
XC9 out_n out_p sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5 m=1 $ matches XC8, crossed so each output carries one bottom plate

* SWITCHED-CAPACITOR CMFB
XC3 cmfb out_p sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 m=1 $ Cc 1 pF, about twice the controlled gates
XC4 cmfb out_n sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 m=1 $ matches XC3
XC5 refresh_ctl_p refresh_out_p sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 m=1 $ Cr 0.5 pF, Cc/2
XC6 refresh_ctl_n refresh_out_n sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 m=1 $ matches XC5
XM16 refresh_out_p g_cm1 vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small charge, drives only Cr
XM17 refresh_ctl_p g_cm1 cmfb_ref vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ as XM16
XM18 refresh_out_p g_cm2 out_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ as XM16
XM19 refresh_ctl_p g_cm2 cmfb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ as XM16
XM20 refresh_out_n g_cm1 vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ as XM16
XM21 refresh_ctl_n g_cm1 cmfb_ref vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ as XM16
XM22 refresh_out_n g_cm2 out_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ as XM16
XM23 refresh_ctl_n g_cm2 cmfb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ as XM16

* CASCODE GATE DECOUPLING
* The cascode gates move together with the common mode and the bias line behind them is
* 5 uA. Without this cap the CM loop keeps only 55.3 degrees at ss_cold (stb bench).
XC7 bias_pcascode vdd sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 m=1 $ 2 pF

* WIRE LOADS
C_out_p out_p vss 40f $ 200 um to the sampler
C_out_n out_n vss 40f $ 200 um to the sampler
C_pd_p pd_p vss 30f $ 150 um to the photodiode pad
C_pd_n pd_n vss 30f $ 150 um to the photodiode pad
C_fold_p fold_p vss 10f $ 50 um
C_fold_n fold_n vss 10f $ 50 um
C_cmfb cmfb vss 10f $ 50 um

* VCM DECOUPLING
* vcm arrives through 100 Ohm with little else on it, so the ADC load's first reset (2 x 2 pF from
* 0 V, 3.1 pC) pulled it from 0.80 to 0.42 V, and the closed refresh switches carried the dip to
* cmfb_ref. 40 pF holds that dip under 80 mV at cap low, and a sampler side's whole dump (0.77 pC)
* near 20 mV. The plates can sit over the OTA's devices.
XCvcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 m=10 $ 40 pF, ten cells of Cf's size
.ends
