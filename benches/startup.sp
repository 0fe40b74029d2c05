OvalSense channel: start-up from a supply ramp with every node at zero
.param tick=40n t_release=5.03u t_ramp=1u
.param vcm_level=0.8 vcm_start=0 vcm_rise={t_ramp} idark=20n
.param trim5=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.param iref=10u

* SUPPLY RAMP
* The bench's reference current comes up with the supply, and vcm with it (vcm_start, vcm_rise).
Vdd vdd 0 PWL(0 0 {t_ramp} {vdd})
Biref vdd iref I = {iref} * min(time/{t_ramp}, 1)

.include $ROOT/benches/channel_bench.inc
.include $ROOT/benches/cosim/ppg_seq_cosim.spice

* SAVED NODES
* The figures' vectors and every node that the gate-stress measures read, nothing else.
.save v(xdut.out_p) v(xdut.out_n) v(vcm) i(vdd) v(vdd) v(rst_n) v(hold) v(hold_p) v(hold_n) v(xdut.g_rst)
.include $ROOT/build/stress_save.inc

* KLU, as in the ramp deck.
.options klu
.tran 1n 20.2u uic

.meas tran out_p_20u find v(xdut.out_p) at=20u
.meas tran out_n_20u find v(xdut.out_n) at=20u
.meas tran vcm_20u find v(vcm) at=20u
.meas tran cm_err_mv param='abs((out_p_20u + out_n_20u)/2 - vcm_20u)*1000'
.meas tran frames param='20.2u/(50*tick)'

.control
run

* EXPRESSION MEASURES
* A .meas line with par() reads a vector that the .save lines leave out once a control block runs
* the deck, so these two are measured here.
let cm_err = abs((v(xdut.out_p) + v(xdut.out_n))/2 - v(vcm))*1000
meas tran cm_err_10u_mv find cm_err at=10u
let supply = -i(vdd)*1e6
meas tran supply_ua find supply at=20u

* RESET GATE WHILE RST_N IS LOW
* From 1 us after the supply reaches 99 % to the rise of rst_n, or over the last 20 ns before that
* rise when rst_n is released sooner.
meas tran supply_final find v(vdd) at=20u
let supply_up_level = 0.99*supply_final
let half_supply = 0.5*supply_final
meas tran t_supply_up when v(vdd)=$&supply_up_level rise=1
meas tran t_rst_n_rise when v(rst_n)=$&half_supply rise=1
let reset_from = t_supply_up + 1u
if reset_from > t_rst_n_rise - 20n
  let reset_from = t_rst_n_rise - 20n
end
meas tran g_rst_reset_min_v min v(xdut.g_rst) from=$&reset_from to=$&t_rst_n_rise
meas tran g_rst_reset_max_v max v(xdut.g_rst) from=$&reset_from to=$&t_rst_n_rise

* FIRST FRAME AFTER THE RESET
* The LED is dark, so every frame holds the same dark charge. The first frame after rst_n rises is
* held against the seventh, each read 2 ns before its hold flag falls, as the ramp bench reads them,
* and the difference is given in % of the specification's held full scale of 333.3 mV.
let held = v(hold_p) - v(hold_n)
meas tran t_hold_end_first when v(hold)=$&half_supply fall=1
meas tran t_hold_end_last when v(hold)=$&half_supply fall=7
let read_first = t_hold_end_first - 2n
let read_last = t_hold_end_last - 2n
meas tran held_first_v find held at=$&read_first
meas tran held_last_v find held at=$&read_last
let held_first_mv = held_first_v*1000
let held_last_mv = held_last_v*1000
print held_first_mv
print held_last_mv
let first_frame_pct = abs(held_first_mv - held_last_mv)/333.3*100
print first_frame_pct

* GATE STRESS
* Every MOSFET of the analog blocks from time zero, through the supply ramp and the reset.
let stress_from = 0
.include $ROOT/build/stress_startup.inc

* CPU of this run, user plus system, as GNU time reads it
shell python3 $ROOT/scripts/ngspice_cpu.py

* Quit here, because batch mode would otherwise run the whole transient again for the .meas lines.
quit
.endc
