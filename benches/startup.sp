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
.save v(xdut.out_p) v(xdut.out_n) v(vcm) i(vdd)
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

* GATE STRESS
* Every MOSFET of the analog blocks from time zero, through the supply ramp and the reset.
let stress_from = 0
.include $ROOT/build/stress_startup.inc

* CPU of this run, user plus system, as GNU time reads it
shell python3 $ROOT/scripts/ngspice_cpu.py

* Quit here, because batch mode would otherwise run the whole transient again for the .meas lines.
quit
.endc
