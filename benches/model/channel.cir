OvalSense model bench: whole channel at five charge levels from 0 to 1 pC at 500 kS/s
.param tick=40n frame={50*tick} t_release={2.75*tick} t_first={3.5*tick}
.param warmup=1 steps=5 q_full=1p t_led={25*tick}
.param vcm_level=0.8 vcm_start=0.8 vcm_rise=1n idark=20n
.param trim5=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0

Vdd vdd 0 {vdd}
Iref vdd iref 10u

* PHOTOCURRENT
* One level per frame after the warm-up frame, shaped by the channel's own led flag as in the
* ramp deck, so each pulse lasts exactly the integrate window.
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
let out_p = v(xdut.out_p)
let out_n = v(xdut.out_n)
wrdata channel.tsv v(hold_p) v(hold_n) v(hold) out_p out_n
.endc
