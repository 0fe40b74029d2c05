OvalSense noise: reset state at the release of the integrator
.param boost=2.3 rst_on=1 cm1_on=1 cm2_on=0 s1_on=1 s2f_on=1 s2s_on=1 hold_on=0 led_on=0
.include $ROOT/benches/noise/phase.inc
.include $ROOT/benches/noise/channel.inc

* SWITCH DROP
* pd_p - out_n plus out_p - pd_n, the voltage across the two closed reset switches
Edrop_p drop_p 0 pd_p out_n 1
Edrop drop drop_p out_p pd_n 1

.control
op
let cm_err_mv = 1000*abs((v(out_p) + v(out_n))/2 - v(vcm))
let out_diff_mv = 1000*(v(out_p) - v(out_n))
print cm_err_mv out_diff_mv

* SUMMING NODE, OUTPUT AND THEIR SUM
* The release freezes (1 + a) v(pd) + v(out) on each summing node's island. The three spectra give
* its density at any a, with the cross term of the two from the third.
set wr_singlescale
set wr_vecnames
noise v(pd_p, pd_n) iin dec 50 1 10G
setplot previous
wrdata reset_noise.txt onoise_spectrum
noise v(out_p, out_n) iin dec 50 1 10G
setplot previous
wrdata reset_out_noise.txt onoise_spectrum
noise v(drop) iin dec 50 1 10G
setplot previous
wrdata reset_drop_noise.txt onoise_spectrum
.endc
