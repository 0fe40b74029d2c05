OvalSense channel: trim search body, LED dark, 20 nA dark current
.param tick=40n frame={50*tick} t_release={2.75*tick} t_first={3.5*tick}
.param vcm_level=0.8 vcm_start=0.8 vcm_rise=1n idark=20n
.param trim5=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0

Vdd vdd 0 {vdd}
* iref is 10 uA (ppgchannel/benchdeck.py) unless the corner's params set it.
Iref vdd iref {iref}

.include $ROOT/benches/channel_bench.inc
.include $ROOT/benches/cosim/ppg_seq_cosim.spice

.save v(hold_p) v(hold_n) v(xdut.out_p) v(xdut.out_n)
* KLU, as in the ramp deck.
.options klu
.tran 0.5n {t_first + 40*frame}
