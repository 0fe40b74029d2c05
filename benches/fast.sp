OvalSense channel: charge ramp of 0.5 us pulses up to 2 uA at 1 MS/s
.param tick=20n frame={50*tick} t_release={2.75*tick} t_first={3.5*tick}
* At 1 MS/s the output common mode is still 37 mV from its settled level after one warm-up frame
* and 4 mV after two; the held zero is then within 0.3 uV of a third frame's. The corner sweep
* sets 17 levels.
.param warmup=2 steps=9 q_full=1p t_led={25*tick}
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

.save v(hold_p) v(hold_n) v(hold) v(xdut.out_p) v(xdut.out_n)
* KLU, as in the ramp deck.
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
wrdata fast.tsv v(hold_p) v(hold_n) v(hold) out_p out_n
.endc
