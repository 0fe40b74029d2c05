OvalSense noise: integrate state at the sampling instant
.param boost=2.3 rst_on=0 cm1_on=1 cm2_on=0 s1_on=1 s2f_on=0 s2s_on=1 hold_on=0 led_on=1
.include $ROOT/benches/noise/phase.inc
.include $ROOT/benches/noise/channel.inc

* CHARGE GAIN PROBE
* A current into the outputs moves them by (1 + a) times the summing nodes, with a = C_sum/Cf.
Iprobe out_p out_n dc 0 ac 0

* VOLTAGE ACROSS CS
Ecs_p cs_p 0 xsmp.sig_p xsmp.cm_p 1
Ecs_n cs_n 0 xsmp.sig_n xsmp.cm_n 1

.control
op
let cm_err_mv = 1000*abs((v(out_p) + v(out_n))/2 - v(vcm))
let out_diff_mv = 1000*(v(out_p) - v(out_n))
print cm_err_mv out_diff_mv

* CHARGE GAIN
* At 100 kHz the 1 GOhm paths are far above the reactance of Cf.
ac lin 1 100k 100k
let charge_gain = abs(v(cs_p) - v(cs_n))*2*pi*100k
print charge_gain

* NOISE GAIN
alter iin acmag=0
alter iprobe acmag=1
ac lin 1 100k 100k
let charge_gain_a = abs((v(out_p) - v(out_n))/(v(pd_p) - v(pd_n))) - 1
print charge_gain_a
alter iprobe acmag=0
alter iin acmag=1

* WITH THE DAC
noise v(cs_p, cs_n) iin dec 50 1 10G
setplot previous
set wr_singlescale
set wr_vecnames
wrdata integrate_dac_noise.txt onoise_spectrum

* OTA, SWITCHES AND SAMPLER
* With the DAC gate low the units sit on vcm, so the difference of the two spectra is the DAC's.
alter vled dc=0
noise v(cs_p, cs_n) iin dec 50 1 10G
setplot previous
wrdata integrate_noise.txt onoise_spectrum
.endc
