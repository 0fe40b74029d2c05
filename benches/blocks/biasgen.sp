Bias generator start-up from a supply ramp and its bias levels

* SUPPLY RAMP
* Every node starts at zero and vdd ramps in 1 us. The reference current ramps with the
* supply so that it never asks for more headroom than vdd gives.
Vdd vdd 0 PWL(0 0 1u {vdd})
Vcm vcm_source 0 PWL(0 0 1u 0.8)
Rcm vcm_source vcm 100
Iref_source vdd iref_feed PWL(0 0 1u 10u)
Riref iref_feed iref 1k

* DAC REFERENCE LOAD
* A diode-connected PMOS as in the trim DAC, so ib_dac sits where it will in the channel.
XMdac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Vdac_sense vdd_dac_sense ib_dac 0

* BIAS GENERATOR
Xbias vdd 0 iref vdd_dac_sense bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref vcm biasgen

* INTEGRATOR GATE LOADS
Ctail bias_tail 0 2.5p
Csource bias_source 0 4p
Cpcascode bias_pcascode 0 0.6p
Cncascode bias_ncascode 0 0.3p
Csink bias_sink 0 2p
Ccmfb_ref cmfb_ref 0 0.5p

.control
save v(vdd) i(vdd) i(vdac_sense) v(bias_tail) v(bias_source) v(bias_pcascode) v(bias_ncascode) v(bias_sink) v(cmfb_ref)
tran 2n 5u uic
meas tran idd_avg avg i(vdd) from=4.5u to=5u
meas tran idac_avg avg i(vdac_sense) from=4.5u to=5u
meas tran bias_tail_v find v(bias_tail) at=5u
meas tran bias_source_v find v(bias_source) at=5u
meas tran bias_pcascode_v find v(bias_pcascode) at=5u
meas tran bias_ncascode_v find v(bias_ncascode) at=5u
meas tran bias_sink_v find v(bias_sink) at=5u
meas tran cmfb_ref_v find v(cmfb_ref) at=5u
let ibias_ua = -1e6*idd_avg
let ib_dac_ua = -1e6*idac_avg
print ibias_ua
print ib_dac_ua

* BRANCH CURRENTS AT THE END OF THE RUN
let i_reference_ua = 1e6*@m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let i_source_ref_ua = 1e6*@m.xbias.xm2.msky130_fd_pr__nfet_01v8[id]
let i_pcascode_ref_ua = 1e6*@m.xbias.xm5.msky130_fd_pr__nfet_01v8[id]
let i_ncascode_ref_ua = 1e6*@m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]
let i_sink_ref_ua = 1e6*@m.xbias.xm13.msky130_fd_pr__nfet_01v8[id]
let i_replica_ua = 1e6*(@m.xbias.xm16.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xm17.msky130_fd_pr__pfet_01v8[id])
print i_reference_ua
print i_source_ref_ua
print i_pcascode_ref_ua
print i_ncascode_ref_ua
print i_sink_ref_ua
print i_replica_ua
.endc

.end
