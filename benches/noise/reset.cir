OvalSense noise: reset state at the release of the integrator
.param boost=2.3 rst_on=1 cm1_on=1 cm2_on=0 s1_on=1 s2f_on=1 s2s_on=1 hold_on=0 led_on=0
.include $ROOT/benches/noise/channel.inc

.control
op
let cm_err_mv = 1000*abs((v(out_p) + v(out_n))/2 - v(vcm))
let out_diff_mv = 1000*(v(out_p) - v(out_n))
print cm_err_mv out_diff_mv

noise v(out_p, out_n) iin dec 50 1 10G
setplot previous
set wr_singlescale
set wr_vecnames
wrdata reset_noise.txt onoise_spectrum
.endc
