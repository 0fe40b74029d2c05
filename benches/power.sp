OvalSense channel: supply power at 500 kS/s, full-scale input, sequencer as kit cells
.param tick=40n frame={50*tick} t_release={2.75*tick} t_first={3.5*tick}
.param q_full=1p t_led={25*tick}
.param vcm_level=0.8 vcm_start=0.8 vcm_rise=1n idark=20n
.param trim5=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0

Vdd vdd 0 {vdd}
Iref vdd iref 10u

* PHOTOCURRENT
* Full scale in every frame, shaped by the led flag.
Bph pd_p pd_n I = {q_full/t_led} * v(led)/{vdd}

.include $ROOT/benches/channel_bench.inc
.include $ROOT/build/rtl/ppg_seq_gates.spice

* SAVED NODES
* The supply current and every node that the kit cells' gate-stress measures read.
.save i(vdd)
.include $ROOT/build/stress_seq_save.inc

* KLU, as in the ramp deck.
.options klu
.tran 0.5n {t_first + 2*frame}

* The first frame settles the bias and the CMFB; the second is averaged.
.meas tran supply_avg avg i(vdd) from={t_first + frame} to={t_first + 2*frame}
.meas tran power_mw param='-supply_avg*vdd*1e3'
.meas tran supply_ua param='-supply_avg*1e6'
.meas tran frames param='2'

.control
run
rusage all
shell python3 $ROOT/scripts/ngspice_cpu.py
let sim_span_us = time[length(time)-1]*1e6
print sim_span_us

* GATE STRESS
* Every MOSFET of the sequencer's kit cells over both frames, from time zero.
let stress_from = 0
.include $ROOT/build/stress_seq.inc

* Quit here, because batch mode would otherwise run the whole transient again for the .meas lines.
quit
.endc
