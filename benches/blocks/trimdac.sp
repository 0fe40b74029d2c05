trimdac block bench

.param code=31                   $ trim[5:0] as one number, trim[5] is the sign
.param bit0={vdd*(floor(code/1)-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*(floor(code/8)-2*floor(code/16))}
.param bit4={vdd*(floor(code/16)-2*floor(code/32))}
.param bit5={vdd*(floor(code/32)-2*floor(code/64))}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.8
Rcm vcm_src vcm 100
Ibias ib_dac 0 1.16u
Vpdp pd_p_src 0 0.8
Rpdp pd_p_src pd_p 100
Vpdn pd_n_src 0 0.8
Rpdn pd_n_src pd_n 100

* INTEGRATE WINDOW AND CODE
Vled led_src 0 PULSE(0 {vdd} 200n 1n 1n 999n 10u)
Rled led_src led 1k
Vt5 trim5 0 {bit5}
Vt4 trim4 0 {bit4}
Vt3 trim3 0 {bit3}
Vt2 trim2 0 {bit2}
Vt1 trim1 0 {bit1}
Vt0 trim0 0 {bit0}

Xdac vdd 0 vcm pd_p pd_n ib_dac led trim5 trim4 trim3 trim2 trim1 trim0 trimdac

* 4 pF integration capacitor as the kit models it at this corner
Vcap cap_top 0 dc 0 ac 1
Xcap cap_top 0 sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 m=1

* Gear integration is used because trapezoidal ringing on the pd sources added 8 fC to qfs
* at ff_hot.
.option method=gear

.control
save i(vpdp) i(vpdn) i(vcm) i(vdd) i(vcap)

ac lin 1 1meg 1meg
let cf_pf = -imag(i(vcap))/(2*pi*1e6)*1e12
print cf_pf
set cf = "$&cf_pf"

* FULL SCALE AT EACH SIGN
alterparam code=31
reset
tran 1n 1.4u
meas tran ip avg i(vpdp) from=400n to=1100n
meas tran qp integ i(vpdp) from=100n to=1400n
meas tran ivl avg i(vcm) from=50n to=190n
meas tran ipl avg i(vpdp) from=50n to=190n
meas tran iddl avg i(vdd) from=50n to=190n
let ifs_p_na = ip*1e9
let qfs_p_fc = qp*1e15
let ivcm_off_na = ivl*1e9
let ioff_p_na = ipl*1e9
let idd_na = -iddl*1e9
* Before led, every unit flows to vcm; the rest of the supply current is the 1.16 uA
* reference and the bleed of the logic rails.
let idac_na = ivcm_off_na
let irails_na = idd_na - 1160 - idac_na
print ifs_p_na qfs_p_fc ivcm_off_na ioff_p_na idd_na idac_na irails_na
set ifs_p = "$&ifs_p_na"
set qfs_p = "$&qfs_p_fc"

alterparam code=63
reset
tran 1n 1.4u
meas tran in avg i(vpdn) from=400n to=1100n
meas tran qn integ i(vpdn) from=100n to=1400n
let ifs_n_na = in*1e9
let qfs_n_fc = qn*1e15
let iunit_na = ($ifs_p + ifs_n_na)/62
let qfs_fc = min($qfs_p, qfs_n_fc)
let range_mv = qfs_fc/$cf
print ifs_n_na qfs_n_fc iunit_na qfs_fc range_mv
set iunit = "$&iunit_na"

* OUTPUT COMPLIANCE AT THE EDGES OF THE VIRTUAL GROUND
alterparam code=31
reset
alter vpdp dc=0.76
tran 1n 1.4u
meas tran ilo avg i(vpdp) from=400n to=1100n
set ilo = "$&ilo"
alter vpdp dc=0.84
tran 1n 1.4u
meas tran ihi avg i(vpdp) from=400n to=1100n
let ifs_droop_pct = 100*($ilo - ihi)/($ilo + ihi)*2
print ifs_droop_pct
alter vpdp dc=0.8

* CODE ZERO, BOTH SIGNS
alterparam code=0
reset
tran 1n 1.4u
meas tran zp avg i(vpdp) from=400n to=1100n
meas tran zn avg i(vpdn) from=400n to=1100n
let izero_p_na = zp*1e9
let izero_n_na = zn*1e9
print izero_p_na izero_n_na

alterparam code=32
reset
tran 1n 1.4u
meas tran zp avg i(vpdp) from=400n to=1100n
meas tran zn avg i(vpdn) from=400n to=1100n
let izero_neg_p_na = zp*1e9
let izero_neg_n_na = zn*1e9
print izero_neg_p_na izero_neg_n_na

* SINGLE BITS AND THE MIDSCALE STEP
alterparam code=1
reset
tran 1n 1.4u
meas tran ib avg i(vpdp) from=400n to=1100n
let i_bit0_na = ib*1e9
print i_bit0_na

alterparam code=2
reset
tran 1n 1.4u
meas tran ib avg i(vpdp) from=400n to=1100n
let i_bit1_na = ib*1e9
print i_bit1_na

alterparam code=4
reset
tran 1n 1.4u
meas tran ib avg i(vpdp) from=400n to=1100n
let i_bit2_na = ib*1e9
print i_bit2_na

alterparam code=8
reset
tran 1n 1.4u
meas tran ib avg i(vpdp) from=400n to=1100n
let i_bit3_na = ib*1e9
print i_bit3_na

alterparam code=16
reset
tran 1n 1.4u
meas tran ib avg i(vpdp) from=400n to=1100n
let i_bit4_na = ib*1e9
print i_bit4_na
set ibit4 = "$&i_bit4_na"

alterparam code=15
reset
tran 1n 1.4u
meas tran ib avg i(vpdp) from=400n to=1100n
let i_code15_na = ib*1e9
let dnl_mid_lsb = ($ibit4 - i_code15_na)/$iunit - 1
print i_code15_na dnl_mid_lsb
.endc

.end
