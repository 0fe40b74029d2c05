Integrator loop stability by Tian's method in every switch state of the frame

* ONE SWITCH STATE
* Each state gets its own bias generator and vcm source, so the copies share only vdd.
* The outputs drive the sampler, and the held nodes carry the ADC's 2 pF per side.
* The 1 GOhm paths across Cf and the 100 MOhm paths across Cc give the floating nodes a
* DC level and are open in band. Each sense-cap path holds vcm - cmfb_ref across Cc, the
* charge the refresh leaves there. The sense paths are 100 MOhm because the switch
* junction leakage at ff_hot moves the CMFB node by 3 mV through 1 GOhm.
.subckt stb_state vdd g_rst g_cm1 g_cm2 s1 g_s2f g_s2s g_s3 g_s4 ota_p ota_n out_p out_n vcm idc=0
Vcm vcm_source 0 0.8
Rcm vcm_source vcm 100
Iref vdd iref 10u
Vdac ib_dac 0 1.1
Xbias vdd 0 iref ib_dac bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref vcm biasgen
Xint vdd 0 vcm pd_p pd_n out_p out_n g_rst g_cm1 g_cm2 bias_tail bias_source bias_pcascode bias_ncascode bias_sink cmfb_ref ota_p ota_n integrator
Xboot vdd 0 s1 out_p out_n g1_p g1_n bootstrap
Xsmp 0 vcm out_p out_n hold_p hold_n g1_p g1_n g_s2f g_s2s g_s3 g_s4 sampler
Cpd pd_p pd_n 4p
Cpad_p pd_p 0 1p $ pad and protection
Cpad_n pd_n 0 1p
Idc pd_p pd_n {idc}
Rfeedback_p pd_p out_n 1G
Rfeedback_n pd_n out_p 1G
Rsense_p out_p sense_p 100Meg
Esense_p sense_p xint.cmfb vcm cmfb_ref 1
Rsense_n out_n sense_n 100Meg
Esense_n sense_n xint.cmfb vcm cmfb_ref 1
* The S1 bootstrap caps hold vdd, as the tick before S1 closes leaves them.
Vboot_p boot_p xboot.xp.bot {vdd}
Rboot_p boot_p xboot.xp.top 1G
Vboot_n boot_n xboot.xn.bot {vdd}
Rboot_n boot_n xboot.xn.top 1G
CLp hold_p 0 2p
CLn hold_n 0 2p
Rhold_p hold_p vcm 1G
Rhold_n hold_n vcm 1G
* With S2F, S2S and S3 open the common-mode plates float, and leakage pulls them to vss.
Rplate_p xsmp.cm_p vcm 1G
Rplate_n xsmp.cm_n vcm 1G
.ends

* SUPPLY AND GATES
Vdd vdd 0 {vdd}
Von on 0 2.45
Vboost boost 0 2.3

* STATES
* Gates in port order: reset, CMFB phases 1 and 2, then S1, S2F, S2S, S3, S4 of the sampler.
* sample is ticks 36 to 37 (S2F open), integrate_light ticks 37 to 38 (S2S open too).
* The swing states hold the outputs at 0.52 and 1.08 V through the 1 GOhm paths.
Xreset_closed vdd on on 0 vdd boost boost 0 0 ota_p_reset_closed ota_n_reset_closed out_p_reset_closed out_n_reset_closed vcm_reset_closed stb_state
Xreset_open vdd on on 0 0 0 0 boost boost ota_p_reset_open ota_n_reset_open out_p_reset_open out_n_reset_open vcm_reset_open stb_state
Xreset_open_cm2 vdd on 0 on 0 0 0 boost boost ota_p_reset_open_cm2 ota_n_reset_open_cm2 out_p_reset_open_cm2 out_n_reset_open_cm2 vcm_reset_open_cm2 stb_state
Xintegrate vdd 0 on 0 vdd boost boost 0 0 ota_p_integrate ota_n_integrate out_p_integrate out_n_integrate vcm_integrate stb_state
Xsample vdd 0 on 0 vdd 0 boost 0 0 ota_p_sample ota_n_sample out_p_sample out_n_sample vcm_sample stb_state
Xintegrate_light vdd 0 on 0 vdd 0 0 0 0 ota_p_integrate_light ota_n_integrate_light out_p_integrate_light out_n_integrate_light vcm_integrate_light stb_state
Xswing_low vdd 0 on 0 vdd boost boost 0 0 ota_p_swing_low ota_n_swing_low out_p_swing_low out_n_swing_low vcm_swing_low stb_state idc=0.28n
Xswing_high vdd 0 on 0 vdd boost boost 0 0 ota_p_swing_high ota_n_swing_high out_p_swing_high out_n_swing_high vcm_swing_high stb_state idc=-0.28n

* TIAN PROBES
Vprobe_p_reset_closed out_p_reset_closed ota_p_reset_closed dc 0 ac 1
Vprobe_n_reset_closed out_n_reset_closed ota_n_reset_closed dc 0 ac 1 180
Iprobe_p_reset_closed 0 ota_p_reset_closed dc 0 ac 0
Iprobe_n_reset_closed 0 ota_n_reset_closed dc 0 ac 0 180
Vprobe_p_reset_open out_p_reset_open ota_p_reset_open dc 0 ac 1
Vprobe_n_reset_open out_n_reset_open ota_n_reset_open dc 0 ac 1 180
Iprobe_p_reset_open 0 ota_p_reset_open dc 0 ac 0
Iprobe_n_reset_open 0 ota_n_reset_open dc 0 ac 0 180
Vprobe_p_reset_open_cm2 out_p_reset_open_cm2 ota_p_reset_open_cm2 dc 0 ac 1
Vprobe_n_reset_open_cm2 out_n_reset_open_cm2 ota_n_reset_open_cm2 dc 0 ac 1 180
Iprobe_p_reset_open_cm2 0 ota_p_reset_open_cm2 dc 0 ac 0
Iprobe_n_reset_open_cm2 0 ota_n_reset_open_cm2 dc 0 ac 0 180
Vprobe_p_integrate out_p_integrate ota_p_integrate dc 0 ac 1
Vprobe_n_integrate out_n_integrate ota_n_integrate dc 0 ac 1 180
Iprobe_p_integrate 0 ota_p_integrate dc 0 ac 0
Iprobe_n_integrate 0 ota_n_integrate dc 0 ac 0 180
Vprobe_p_sample out_p_sample ota_p_sample dc 0 ac 1
Vprobe_n_sample out_n_sample ota_n_sample dc 0 ac 1 180
Iprobe_p_sample 0 ota_p_sample dc 0 ac 0
Iprobe_n_sample 0 ota_n_sample dc 0 ac 0 180
Vprobe_p_integrate_light out_p_integrate_light ota_p_integrate_light dc 0 ac 1
Vprobe_n_integrate_light out_n_integrate_light ota_n_integrate_light dc 0 ac 1 180
Iprobe_p_integrate_light 0 ota_p_integrate_light dc 0 ac 0
Iprobe_n_integrate_light 0 ota_n_integrate_light dc 0 ac 0 180
Vprobe_p_swing_low out_p_swing_low ota_p_swing_low dc 0 ac 1
Vprobe_n_swing_low out_n_swing_low ota_n_swing_low dc 0 ac 1 180
Iprobe_p_swing_low 0 ota_p_swing_low dc 0 ac 0
Iprobe_n_swing_low 0 ota_n_swing_low dc 0 ac 0 180
Vprobe_p_swing_high out_p_swing_high ota_p_swing_high dc 0 ac 1
Vprobe_n_swing_high out_n_swing_high ota_n_swing_high dc 0 ac 1 180
Iprobe_p_swing_high 0 ota_p_swing_high dc 0 ac 0
Iprobe_n_swing_high 0 ota_n_swing_high dc 0 ac 0 180

.control
set frame = ( reset_closed reset_open reset_open_cm2 integrate sample integrate_light )
set states = ( $frame swing_low swing_high )
foreach s $states
  save v(ota_p_$s) v(ota_n_$s) v(out_p_$s) v(out_n_$s) i(vprobe_p_$s) i(vprobe_n_$s) v(vcm_$s)
end

* OPERATING POINT
* A frame state whose output common mode sits more than 5 mV from vcm stops the run with
* an error. The swing states are left out because their outputs sit at full scale.
op
let cm_worst = 0
foreach s $frame
  let cm_error = abs((v(out_p_$s) + v(out_n_$s))/2 - v(vcm_$s))
  if cm_error > cm_worst
    let cm_worst = cm_error
  end
end
let cm_err_mv = 1000*cm_worst
print cm_err_mv
let tail_margin_mv = 1000*(@m.xintegrate.xint.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xintegrate.xint.xm3.msky130_fd_pr__nfet_01v8[vdsat])
print tail_margin_mv
* Saturation margins of the output stacks with out_p at 0.52 V and out_n at 1.08 V: the NMOS
* cascode and sink below the low output, the PMOS cascode and sources above the high one.
let swing_margin_mv = vector(5)
let swing_margin_mv[0] = @m.xswing_low.xint.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.xswing_low.xint.xm10.msky130_fd_pr__nfet_01v8[vdsat]
let swing_margin_mv[1] = @m.xswing_low.xint.xm11.msky130_fd_pr__nfet_01v8[vds] - @m.xswing_low.xint.xm11.msky130_fd_pr__nfet_01v8[vdsat]
let swing_margin_mv[2] = abs(@m.xswing_low.xint.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xswing_low.xint.xm9.msky130_fd_pr__pfet_01v8[vdsat])
let swing_margin_mv[3] = abs(@m.xswing_low.xint.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xswing_low.xint.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let swing_margin_mv[4] = abs(@m.xswing_low.xint.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xswing_low.xint.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let margin_low_end_mv = 1000*min(swing_margin_mv[0], swing_margin_mv[1])
let margin_high_end_mv = 1000*min(swing_margin_mv[2], min(swing_margin_mv[3], swing_margin_mv[4]))
print margin_low_end_mv margin_high_end_mv
if cm_worst > 5m
  echo Error: output common mode off vcm by more than 5 mV in the operating point
  quit 1
end

* DIFFERENTIAL INJECTION
ac dec 20 1 2G
foreach s $states
  let dmv_ota_$s = v(ota_p_$s) - v(ota_n_$s)
  let dmv_out_$s = v(out_p_$s) - v(out_n_$s)
  alter vprobe_p_$s acmag=0
  alter vprobe_n_$s acmag=0
  alter iprobe_p_$s acmag=1
  alter iprobe_n_$s acmag=1
end
ac dec 20 1 2G
foreach s $states
  let dmi_ib_$s = -(i(vprobe_p_$s) - i(vprobe_n_$s))/2
end

* COMMON-MODE INJECTION
foreach s $states
  alter iprobe_p_$s acmag=0
  alter iprobe_n_$s acmag=0
  alter iprobe_n_$s acphase=0
  alter vprobe_p_$s acmag=1
  alter vprobe_n_$s acmag=1
  alter vprobe_n_$s acphase=0
end
ac dec 20 1 2G
foreach s $states
  let cmv_ota_$s = v(ota_p_$s) + v(ota_n_$s)
  let cmv_out_$s = v(out_p_$s) + v(out_n_$s)
  alter vprobe_p_$s acmag=0
  alter vprobe_n_$s acmag=0
  alter iprobe_p_$s acmag=1
  alter iprobe_n_$s acmag=1
end
ac dec 20 1 2G
foreach s $states
  let cmi_ib_$s = -(i(vprobe_p_$s) + i(vprobe_n_$s))/2
end

* LOOP GAINS
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv from the voltage run and Ti from the current run.
foreach s $states
  let tv = -ac1.dmv_ota_$s/ac1.dmv_out_$s
  let ti = (1 - ac2.dmi_ib_$s)/ac2.dmi_ib_$s
  let t_dm_$s = (tv*ti - 1)/(tv + ti + 2)
  let tv = -ac3.cmv_ota_$s/ac3.cmv_out_$s
  let ti = (1 - cmi_ib_$s)/cmi_ib_$s
  let t_cm_$s = (tv*ti - 1)/(tv + ti + 2)
end

* MARGINS
let pm_dm_deg = 360
let pm_cm_deg = 360
foreach s $frame
  let magnitude = db(t_dm_$s)
  let phase = 180 + 180*cph(t_dm_$s)/pi
  meas ac pm_dm_$s find phase when magnitude=0 fall=1
  meas ac ugf_dm_$s when magnitude=0 fall=1
  let magnitude = db(t_cm_$s)
  let phase = 180 + 180*cph(t_cm_$s)/pi
  meas ac pm_cm_$s find phase when magnitude=0 fall=1
  meas ac ugf_cm_$s when magnitude=0 fall=1
  if pm_dm_$s < pm_dm_deg
    let pm_dm_deg = pm_dm_$s
  end
  if pm_cm_$s < pm_cm_deg
    let pm_cm_deg = pm_cm_$s
  end
end
print pm_dm_deg pm_cm_deg

* LOOP GAIN TABLES
* Each state's complex loop gains, for the datasheet's Bode plot; nothing here is judged.
set wr_singlescale
set wr_vecnames
foreach s $frame
  wrdata loop_{$s}.tsv t_dm_$s t_cm_$s
end

* DC GAIN
* The loop is closed through the 1 GOhm paths at 1 Hz, so T there is the open-loop gain.
let magnitude = db(t_dm_reset_open)
meas ac gain_mid_db find magnitude at=1
let magnitude = db(t_dm_swing_low)
meas ac gain_low_db find magnitude at=1
let magnitude = db(t_dm_swing_high)
meas ac gain_high_db find magnitude at=1
.endc

.end
