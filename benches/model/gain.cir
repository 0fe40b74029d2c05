OvalSense model bench: integrator DC gain over the output swing, feedback factor and Cf
.param cm1_on=2.45 lfeedback=10G
.csparam lfeedback={lfeedback}

* ONE SWING POINT
* The integrator in its integrate state with its bias generator and the trim DAC at code 0. The
* sampler is left out, because at these frequencies it is an open circuit on the outputs.
* A 10 GH path from each output to the far summing node, with a DC source in series, holds the
* outputs swing/2 either side of their common mode. The paths and the CMFB sense path hang on
* buffered copies of the outputs, so the outputs carry no bench load and 1 Hz reads the OTA's
* own DC gain. An inductor rather than a resistor adds nothing to the real part, and at 100 Hz
* it adds under 0.01 % to the imaginary part, which the control section takes off.
.subckt gain_point vdd g_cm1 out_p out_n pd_p pd_n ota_p ota_n vcm swing=0
Vcm vcm_source 0 0.8
Rcm vcm_source vcm 100
Iref vdd iref 10u
Xbias vdd 0 iref ib_dac bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref vcm biasgen
Xint vdd 0 vcm pd_p pd_n out_p out_n 0 g_cm1 0 bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref ota_p ota_n integrator
Xdac vdd 0 vcm pd_p pd_n ib_dac 0 0 0 0 0 0 0 trimdac
Cpd pd_p pd_n 4p
Cpad_p pd_p 0 1p $ pad and protection
Cpad_n pd_n 0 1p

* BENCH DC PATHS
Ecopy_p copy_p 0 out_p 0 1
Ecopy_n copy_n 0 out_n 0 1
Vshift_p shift_p copy_n {swing/2}
Vshift_n shift_n copy_p {-swing/2}
Lfeedback_p pd_p shift_p {lfeedback}
Lfeedback_n pd_n shift_n {lfeedback}
Bsense sense 0 V = (v(out_p) + v(out_n))/2 - v(vcm) + v(cmfb_ref)
Rsense sense xint.cmfb 100Meg
.ends

* DAC UNIT CURRENT
* Every unit steered to pd_p (code 31, sign 0) with the gate on, into a vcm-level source.
.subckt dac_point vdd
Vcm vcm_source 0 0.8
Rcm vcm_source vcm 100
Iref vdd iref 10u
Xbias vdd 0 iref ib_dac bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref vcm biasgen
Xdac vdd 0 vcm pd_p pd_n ib_dac vdd 0 vdd vdd vdd vdd vdd trimdac
Vpd_p pd_p_source 0 0.8
Rpd_p pd_p_source pd_p 100
Vpd_n pd_n_source 0 0.8
Rpd_n pd_n_source pd_n 100
.ends

Vdd vdd 0 {vdd}
Vcm1 g_cm1 0 {cm1_on}

* SWING POINTS
* From -0.56 to +0.56 V differential, so each output spans 0.52 to 1.08 V.
Xm2 vdd g_cm1 out_p_m2 out_n_m2 pd_p_m2 pd_n_m2 ota_p_m2 ota_n_m2 vcm_m2 gain_point swing=-0.56
Xm1 vdd g_cm1 out_p_m1 out_n_m1 pd_p_m1 pd_n_m1 ota_p_m1 ota_n_m1 vcm_m1 gain_point swing=-0.28
Xz0 vdd g_cm1 out_p_z0 out_n_z0 pd_p_z0 pd_n_z0 ota_p_z0 ota_n_z0 vcm_z0 gain_point swing=0
Xp1 vdd g_cm1 out_p_p1 out_n_p1 pd_p_p1 pd_n_p1 ota_p_p1 ota_n_p1 vcm_p1 gain_point swing=0.28
Xp2 vdd g_cm1 out_p_p2 out_n_p2 pd_p_p2 pd_n_p2 ota_p_p2 ota_n_p2 vcm_p2 gain_point swing=0.56
Xdac_point vdd dac_point

* STARTING POINT
* The bench's DC paths also close a loop with the OTA saturated and the summing nodes pulled
* below its input range, and at the swing ends the solver can land there (both ends latched at
* ss_cold after a change of the DAC's reference, with gmin stepping). The outputs and summing
* nodes start at the levels the swing point asks for.
.nodeset v(out_p_m2)=0.52 v(out_n_m2)=1.08 v(pd_p_m2)=0.8 v(pd_n_m2)=0.8
.nodeset v(out_p_m1)=0.66 v(out_n_m1)=0.94 v(pd_p_m1)=0.8 v(pd_n_m1)=0.8
.nodeset v(out_p_z0)=0.8 v(out_n_z0)=0.8 v(pd_p_z0)=0.8 v(pd_n_z0)=0.8
.nodeset v(out_p_p1)=0.94 v(out_n_p1)=0.66 v(pd_p_p1)=0.8 v(pd_n_p1)=0.8
.nodeset v(out_p_p2)=1.08 v(out_n_p2)=0.52 v(pd_p_p2)=0.8 v(pd_n_p2)=0.8

* PHOTOCURRENT AND PROBES
Iin_m2 pd_p_m2 pd_n_m2 dc 0 ac 0
Vprobe_p_m2 out_p_m2 ota_p_m2 dc 0 ac 0
Vprobe_n_m2 out_n_m2 ota_n_m2 dc 0 ac 0 180
Iin_m1 pd_p_m1 pd_n_m1 dc 0 ac 0
Vprobe_p_m1 out_p_m1 ota_p_m1 dc 0 ac 0
Vprobe_n_m1 out_n_m1 ota_n_m1 dc 0 ac 0 180
Iin_z0 pd_p_z0 pd_n_z0 dc 0 ac 0
Vprobe_p_z0 out_p_z0 ota_p_z0 dc 0 ac 0
Vprobe_n_z0 out_n_z0 ota_n_z0 dc 0 ac 0 180
Iin_p1 pd_p_p1 pd_n_p1 dc 0 ac 0
Vprobe_p_p1 out_p_p1 ota_p_p1 dc 0 ac 0
Vprobe_n_p1 out_n_p1 ota_n_p1 dc 0 ac 0 180
Iin_p2 pd_p_p2 pd_n_p2 dc 0 ac 0
Vprobe_p_p2 out_p_p2 ota_p_p2 dc 0 ac 0
Vprobe_n_p2 out_n_p2 ota_n_p2 dc 0 ac 0 180

.control
set points = ( m2 m1 z0 p1 p2 )
foreach s $points
  save v(out_p_$s) v(out_n_$s) v(pd_p_$s) v(pd_n_$s) v(vcm_$s)
end
save i(v.xdac_point.vpd_p)

* OPERATING POINT
op
let cm_worst = 0
foreach s $points
  let cm_error = abs((v(out_p_$s) + v(out_n_$s))/2 - v(vcm_$s))
  if cm_error > cm_worst
    let cm_worst = cm_error
  end
  let swing_$s = v(out_p_$s) - v(out_n_$s)
  print swing_$s
end
let cm_err_mv = 1000*cm_worst
let dac_unit_na = 1e9*i(v.xdac_point.vpd_p)/31
print cm_err_mv dac_unit_na
if cm_worst > 5m
  echo Error: output common mode off vcm by more than 5 mV in the operating point
  quit 1
end

* CLOSED LOOP
* Photocurrent into the summing nodes: the OTA gain at 1 Hz, then the charge gain at 100 Hz.
foreach s $points
  alter iin_$s acmag=1
end
ac lin 1 1 1
foreach s $points
  let gain_$s = abs((v(out_p_$s) - v(out_n_$s))/(v(pd_p_$s) - v(pd_n_$s)))
end
ac lin 1 100 100
foreach s $points
  let vo_$s = v(out_p_$s) - v(out_n_$s)
  let vi_$s = v(pd_p_$s) - v(pd_n_$s)
end

* FEEDBACK FACTOR
* Outputs driven through the probes, at 100 kHz because at low frequency the outputs barely
* move while the OTA drains swing and couple into the summing nodes.
foreach s $points
  alter iin_$s acmag=0
  alter vprobe_p_$s acmag=1
  alter vprobe_n_$s acmag=1
end
ac lin 1 100k 100k
foreach s $points
  let b = -(v(pd_p_$s) - v(pd_n_$s))/(v(out_p_$s) - v(out_n_$s))
  let beta_$s = real(b)
  let ota_gain_db_$s = db(ac1.gain_$s)
  print ota_gain_db_$s beta_$s
end

* FEEDBACK CAPACITANCE
* With photocurrent I out of pd_p, -2I = Yf vo + (Yf/beta) vi, where Yf joins each summing node
* to its output. The loop-gain term is 1/(A beta), so beta at 100 kHz serves.
foreach s $points
  let feedback = -2/(ac2.vo_$s + ac2.vi_$s/beta_$s)
  let cf_pf_$s = 1e12*(imag(feedback) + 1/(2*pi*100*lfeedback))/(2*pi*100)
  print cf_pf_$s
end
.endc
