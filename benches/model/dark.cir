OvalSense model bench: dark current alone from the reset release to the sampling instant
.param boost=2.3 led_on=0 tick=40n t_release=100n idark=20n

* BLOCKS
* The noise decks' channel: integrator, bias, trim DAC at code 5 with its gate low, so every unit
* sits on vcm, and the sampler core with its S1 bootstraps and the ADC load.
.include $ROOT/benches/noise/channel.inc

* SWITCH GATES
* The reset opens at t_release, S2F 29 ticks and S2S 31 ticks later, as the frame's ticks 6, 35 and
* 37 do. The CMFB stays in its integrate phase, which a differential signal does not see.
Vg_rst g_rst 0 PWL(0 {boost} {t_release} {boost} {t_release+1n} 0)
Vg_cm1 g_cm1 0 {boost}
Vg_cm2 g_cm2 0 0
Vg_s2f g_s2f 0 PWL(0 {boost} {t_release+29*tick} {boost} {t_release+29*tick+1n} 0)
Vg_s2s g_s2s 0 PWL(0 {boost} {t_release+31*tick} {boost} {t_release+31*tick+1n} 0)
Vg_s3 g_s3 0 0
Vg_s4 g_s4 0 0
Vs1 s1 0 {vdd}

* DARK CURRENT
* On from the operating point, so in reset the OTA already carries it through the reset switches,
* as it does in the channel.
Idark pd_p pd_n {idark}

* VOLTAGE ACROSS CS
Ecs_p cs_p 0 xsmp.sig_p xsmp.cm_p 1
Ecs_n cs_n 0 xsmp.sig_n xsmp.cm_n 1

.control
save v(cs_p) v(cs_n) v(out_p) v(out_n)
tran 0.5n 1400n
let cs = v(cs_p) - v(cs_n)
let out = v(out_p) - v(out_n)

* Before the release, and 2 ns after S2S begins to open, when the common-mode plate floats.
meas tran cs_reset avg cs from=80n to=99n
meas tran out_reset avg out from=80n to=99n
meas tran cs_sample find cs at=1342n
let dark_cs_mv = 1000*(cs_sample - cs_reset)
let dark_reset_uv = 1e6*out_reset
print dark_cs_mv dark_reset_uv
.endc
