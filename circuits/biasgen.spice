.subckt biasgen vdd vss iref ib_dac bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref vcm

* REFERENCE AND TAIL BIAS
XM1 iref iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ 10 uA reference
XR1 iref bias_tail vss sky130_fd_pr__res_high_po W=0.35 L=54 m=1 $ about 50 kOhm, keeps the tail kickback off the reference

* PMOS SOURCE AND CASCODE BIAS
* Each cascode gate sits one cascode-finger Vgs beyond a triode stack of source or sink devices,
* so the sources' and sinks' Vds follow their own Vdsat over process and temperature. With a plain
* diode and the sources' larger Vdsat, the PMOS cascodes came within 10 mV of triode at ss_hot.
* The stacks split the 0.54 V at each swing end at 85 C and 1.62 V. Giving the cascode more of it
* than the source or sink raised the full-swing gain, because a cascode near triode loses gm/gds
* faster than the device below it loses output resistance.
* The references are whole fingers of the integrator's devices, because a narrower finger falls in
* another model bin.
XM2 bias_source iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 $ 5 uA into the source reference
XM3 src_mid bias_source vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ one finger of the integrator sources
XM4 bias_source bias_pcascode src_mid src_mid sky130_fd_pr__pfet_01v8 L=1.75 W=23.345 nf=1 ad=6.77005 as=6.77005 pd=47.27 ps=47.27 m=1 $ about the current density of the integrator PMOS cascode, own well
XM5 bias_pcascode iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ 10 uA, twice the other branches so that the large cascode gates settle at start-up
XM30 pcas_mid0 bias_pcascode vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=16 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ two source fingers in triode, the pair's drop sets the sources' Vds
XM31 pcas_top bias_pcascode pcas_mid0 vdd sky130_fd_pr__pfet_01v8 L=3 W=16 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ matches XM30
XM6 bias_pcascode bias_pcascode pcas_top pcas_top sky130_fd_pr__pfet_01v8 L=1.75 W=52.5 nf=2 ad=15.225 as=15.225 pd=105.58 ps=105.58 m=1 $ two fingers of the integrator PMOS cascode, own well

* NMOS CASCODE AND SINK BIAS
XM7 ncas_mid bias_source vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ 5 uA into the NMOS cascode diode
XM8 bias_ncascode bias_pcascode ncas_mid ncas_mid sky130_fd_pr__pfet_01v8 L=1.75 W=23.345 nf=1 ad=6.77005 as=6.77005 pd=47.27 ps=47.27 m=1 $ as XM4
XM9 bias_ncascode bias_ncascode ncas_bottom vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 $ one finger of the integrator NMOS cascode
XM40 ncas_bottom bias_ncascode ncas_mid0 vss sky130_fd_pr__nfet_01v8 L=8 W=7.9 nf=1 ad=2.291 as=2.291 pd=16.38 ps=16.38 m=1 $ in triode, 7.9 um rather than a 7 um sink finger: more of the 0.52 V for the NMOS cascode, and the gain deck off its latched operating point
XM41 ncas_mid0 bias_ncascode ncas_mid1 vss sky130_fd_pr__nfet_01v8 L=8 W=7.9 nf=1 ad=2.291 as=2.291 pd=16.38 ps=16.38 m=1 $ as XM40
XM42 ncas_mid1 bias_ncascode ncas_mid2 vss sky130_fd_pr__nfet_01v8 L=8 W=7.9 nf=1 ad=2.291 as=2.291 pd=16.38 ps=16.38 m=1 $ as XM40
XM43 ncas_mid2 bias_ncascode vss vss sky130_fd_pr__nfet_01v8 L=8 W=7.9 nf=1 ad=2.291 as=2.291 pd=16.38 ps=16.38 m=1 $ as XM40
XM10 sink_top bias_source vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ 5 uA into the sink reference
XM11 bias_sink bias_pcascode sink_top sink_top sky130_fd_pr__pfet_01v8 L=1.75 W=23.345 nf=1 ad=6.77005 as=6.77005 pd=47.27 ps=47.27 m=1 $ as XM4
XM12 bias_sink bias_ncascode sink_ref vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 $ one finger of the integrator NMOS cascode
XM13 sink_ref bias_sink vss vss sky130_fd_pr__nfet_01v8 L=8 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=1 $ one finger of the integrator sink

* DAC REFERENCE
XM14 ib_dac bias_ncascode dac_mid vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ holds the DAC sink near the reference Vds
XM15 dac_mid iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.64 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86 m=1 $ 1.16 uA at tt, width set in simulation

* CMFB REFERENCE REPLICA
XM16 replica_fold bias_source vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=16 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ replica of one integrator half at 1/8, whole fingers each
XM17 replica_fold cmfb_ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 m=1 $ controlled share, its gate is the CMFB reference
XM18 cmfb_ref bias_pcascode replica_fold replica_fold sky130_fd_pr__pfet_01v8 L=1.75 W=26.25 nf=1 ad=7.6125 as=7.6125 pd=53.08 ps=53.08 m=1 $ 1/8
XM19 cmfb_ref bias_ncascode replica_sink vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 $ 1/8
XM20 replica_sink bias_sink vss vss sky130_fd_pr__nfet_01v8 L=8 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=1 $ 1/8
XM21 replica_fold vcm replica_tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 m=1 $ 1/8 of the input device, its gate on vcm puts XM22 at the tail Vds
XM22 replica_tail bias_tail vss vss sky130_fd_pr__nfet_01v8 L=1 W=18.75 nf=1 ad=5.4375 as=5.4375 pd=38.08 ps=38.08 m=1 $ one finger of the tail

* WIRE LOADS
C_bias_tail bias_tail vss 20f $ 100 um to the integrator
C_bias_source bias_source vss 20f $ 100 um to the integrator
C_bias_pcascode bias_pcascode vss 20f $ 100 um to the integrator
C_bias_ncascode bias_ncascode vss 20f $ 100 um to the integrator
C_bias_sink bias_sink vss 20f $ 100 um to the integrator
C_cmfb_ref cmfb_ref vss 20f $ 100 um to the integrator
C_ib_dac ib_dac vss 20f $ 100 um to the trim DAC
.ends
