OvalSense noise: hold state while the ADC samples
.param boost=2.3 rst_on=1 cm1_on=1 cm2_on=0 s1_on=0 s2f_on=0 s2s_on=0 hold_on=1 led_on=0

* The photodiode port has no path to the held node in hold, so .noise takes this source as input.
Ihold hold_p hold_n dc 0 ac 0
.include $ROOT/benches/noise/phase.inc
.include $ROOT/benches/noise/channel.inc

.control
op
let cm_err_mv = 1000*abs((v(out_p) + v(out_n))/2 - v(vcm))
let hold_cm_err_mv = 1000*abs((v(hold_p) + v(hold_n))/2 - v(vcm))
print cm_err_mv hold_cm_err_mv

* HELD GAINS
* A step on vcm reaches the held node through Cs (S4 closed), one on the ADC's far plate
* through CL. Their ratios to the held node's total capacitance include every parasitic there.
alter iin acmag=0
alter vcm acmag=1
ac lin 1 100k 100k
let held_gain = abs(v(hold_p)/v(vcm))
print held_gain
alter vcm acmag=0
alter vadc acmag=1
ac lin 1 100k 100k
let load_gain = abs(v(hold_p))
print load_gain

alter vadc acmag=0
alter ihold acmag=1
noise v(hold_p, hold_n) ihold dec 50 1 10G
setplot previous
set wr_singlescale
set wr_vecnames
wrdata hold_noise.txt onoise_spectrum
.endc
