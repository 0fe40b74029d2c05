Integrator block with its bias generator over three frames at 500 kS/s

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vdd_int vdd_int 0 {vdd}
Vcm vcm_source 0 0.8
Rcm vcm_source vcm 100
Iref vdd iref 10u
Vdac ib_dac 0 1.1

* BLOCKS
Xbias vdd 0 iref ib_dac bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref vcm biasgen
Xint vdd_int 0 vcm pd_p pd_n out_p out_n g_rst g_cm1 g_cm2 bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref out_p out_n integrator

* PHOTODIODE
* 1 uA over the integrate window (ticks 7 to 32) gives 1 pC.
Cpd pd_p pd_n 4p
Cpad_p pd_p 0 1p $ pad and protection
Cpad_n pd_n 0 1p
Ipd pd_p pd_n PULSE(0 1u 280n 1n 1n 999n 2u)

* SAMPLER STAND-IN
Rs1_p out_p sample_p 200
Cs_p sample_p vcm 4p
Rs1_n out_n sample_n 200
Cs_n sample_n vcm 4p

* GATES
* Reset holds from tick 39 to tick 6 of the next frame. Inside it the CMFB phases follow
* the 25 MHz clock with 2 ns of dead time, and outside it g_cm1 stays high.
Vreset g_rst 0 PULSE(2.45 0 240n 1n 1n 1319n 2u)
Vclock_cm1 clock_cm1 0 PULSE(0 2.45 1n 1n 1n 17n 40n)
Vclock_cm2 clock_cm2 0 PULSE(0 2.45 21n 1n 1n 17n 40n)
Bcm1 g_cm1 0 V = v(clock_cm1)*v(g_rst)/2.45 + 2.45 - v(g_rst)
Bcm2 g_cm2 0 V = v(clock_cm2)*v(g_rst)/2.45

* The CMFB node has no DC path, so the operating point starts it near its settled level.
.ic v(xint.cmfb)=0.6

.control
save v(out_p) v(out_n) v(vcm) i(vdd) i(vdd_int) v(xint.cmfb)
tran 0.5n 6u

* LAST FRAME
let out_diff = v(out_p) - v(out_n)
let out_cm = (v(out_p) + v(out_n))/2 - v(vcm)
meas tran cm_end_reset find out_cm at=4.238u
meas tran diff_start find out_diff at=4.28u
meas tran diff_end find out_diff at=5.44u
meas tran cm_end_integrate find out_cm at=5.44u
meas tran iint_avg avg i(vdd_int) from=4u to=6u
meas tran ibias_avg avg i(vdd) from=4u to=6u
let cm_err_mv = 1000*cm_end_reset
let cm_integrate_mv = 1000*cm_end_integrate
let step_mv = 1000*(diff_end - diff_start)
let iint_ua = -1e6*iint_avg
let ibias_ua = -1e6*ibias_avg
print cm_err_mv
print cm_integrate_mv
print step_mv
print iint_ua
print ibias_ua
.endc

.end
