OvalSense noise: charge gain a from a step at the summing nodes, released from reset
.param boost=2.3 led_on=0 istep=2u
.include $ROOT/benches/noise/channel.inc

* SWITCH GATES
* Reset state at the release, as in reset.cir; only the reset gate moves.
Vg_rst g_rst 0 PWL(0 {boost} 100n {boost} 102n 0)
Vg_cm1 g_cm1 0 {boost}
Vg_cm2 g_cm2 0 0
Vg_s2f g_s2f 0 {boost}
Vg_s2s g_s2s 0 {boost}
Vg_s3 g_s3 0 0
Vg_s4 g_s4 0 0
Vs1 s1 0 {vdd}

* STEP CURRENT
* The OTA must sink this current, so in reset its input, the summing nodes, sits about istep/gm
* away. The current is taken off 100 ns after the release, and the nodes' return then lands C_sum
* times the step on Cf. A second run with istep=0 cancels the release's own injection.
Istep out_p out_n PWL(0 {istep} 200n {istep} 210n 0)

.control
save v(pd_p) v(pd_n) v(out_p) v(out_n)
tran 0.5n 500n
let x = v(pd_p) - v(pd_n)
let y = v(out_p) - v(out_n)
meas tran step_x avg x from=85n to=95n
meas tran step_y avg y from=85n to=95n
meas tran step_end avg y from=450n to=500n
let step_x_mv = 1000*step_x
let step_y_mv = 1000*step_y
let step_end_mv = 1000*step_end
print step_x_mv step_y_mv step_end_mv

* REFERENCE RUN
alterparam istep=0
reset
tran 0.5n 500n
let x = v(pd_p) - v(pd_n)
let y = v(out_p) - v(out_n)
meas tran base_x avg x from=85n to=95n
meas tran base_y avg y from=85n to=95n
meas tran base_end avg y from=450n to=500n
let base_x_mv = 1000*base_x
let base_y_mv = 1000*base_y
let base_end_mv = 1000*base_end
print base_x_mv base_y_mv base_end_mv
.endc
