OvalSense channel: charge ramp from 0 to 1 pC at 500 kS/s
.param tick=40n frame={50*tick} t_release={2.75*tick} t_first={3.5*tick}
* One warm-up frame leaves the first measured frame within microvolts of a later one. The INL bow
* is smooth, so 9 levels give the INL of 17 within 0.0005 % of full scale; the corner sweep sets 17.
.param warmup=1 steps=9 q_full=1p t_led={25*tick}
.param vcm_level=0.8 vcm_start=0.8 vcm_rise=1n idark=20n
.param trim5=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0

Vdd vdd 0 {vdd}
Iref vdd iref 10u

* PHOTOCURRENT
* One ramp step per frame after the warm-up frames, shaped by the channel's own led flag, so each
* pulse lasts exactly the integrate window.
Bph pd_p pd_n I = {q_full/((steps-1)*t_led)} * min(max(floor((time-t_first)/{frame}) - {warmup}, 0), {steps-1}) * v(led)/{vdd}

.include $ROOT/benches/channel_bench.inc
.include $ROOT/benches/cosim/ppg_seq_cosim.spice

* SAVED NODES
* The outputs and every node that the gate-stress measures read, nothing else.
.save v(hold_p) v(hold_n) v(hold) v(xdut.out_p) v(xdut.out_n)
.include $ROOT/build/stress_save.inc

* KLU took a third of the CPU off this deck at tt and moved no held value by 1 uV. It is set in
* each whole-channel deck and not in the configuration's spice options, because it breaks .noise.
.options klu
.tran 0.5n {t_first + (warmup+steps)*frame + 100n}

.control
set wr_singlescale
set wr_vecnames
run
rusage all
shell python3 $ROOT/scripts/ngspice_cpu.py
let out_p = v(xdut.out_p)
let out_n = v(xdut.out_n)
wrdata ramp.tsv v(hold_p) v(hold_n) v(hold) out_p out_n

* GATE STRESS
* Every MOSFET's largest gate-source and gate-drain voltage from the end of the first frame (2.14 us).
let stress_from = 2.14u
.include $ROOT/build/stress.inc
.endc
