# Gate stress from power-up and on the sequencer's cells: failures met

## Start-up figures lost once the deck ran from a control block

The first start-up run with the gate-stress measures printed no cm_err_10u_mv and no supply_ua ("no
such vector as v(pa_00)"), and signoff voids a run on any ngspice error, so the startup row was not
measured. ngspice turns each par() expression of a .meas line into a hidden vector (pa_00, pa_01). A
plain batch run kept those beside the deck's .save lines, but the run started from the control block
did not. The two measures are now control-block lines (let, then meas on the vector). The control
block also made batch mode run the whole transient a second time for the .meas lines, so the block
ends with quit. Shown by `signoff sim signoff/ppgchannel.toml startup --corner tt --samples 0`
before and after the change, and by a 1 us scratch deck with one .meas line, which ran its transient
twice without quit and once with it.

The change moved cm_err_mv at tt from 0.854 to 0.598 mV (0.983 mV at ff_hot after it). ngspice had
simulated the two par() expressions as behavioural sources in the circuit, which took part in the
time-step control (43,929 time points against 43,939 without them). A scratch copy of the new deck
with the two sources written back gave 0.854344 mV again, and one of the old deck with the
gate-stress nodes saved also gave 0.854344 mV, so the saved nodes move nothing. The figure at 20 us
moves by some tenths of a millivolt with the time steps alone, against its 10 mV limit.

## Sequencer's kit cells above 1.98 V

The power bench, which runs the sequencer as kit cells (build/rtl/ppg_seq_gates.spice and the kit's
sky130_fd_sc_hd netlists), printed seq_stress_v = 2.109 V at tt and 2.156 V at ff_hot. Both come
from `signoff sim signoff/ppgchannel.toml power --corner C --samples 0` on the kit's cell netlists,
which carry no wiring.

At tt four measures pass 1.98 V. The largest is gate to drain of X5 in x31, the nor3_1 that makes
_abc_1043_new_n51. Its PMOS stack runs from the supply through X2 (input A, _abc_1043_new_n31), X5
(B, _abc_1043_new_n37) and X4 (C, _abc_1043_new_n46) to the output. A is high for most of the frame,
so X2 is off and the two stack nodes are joined to no rail. At the clock edge at 460 ns, B rises
while C falls, and the gate overlap of X5 lifts both nodes to 2.28 V. With X2's gate at the supply,
a node above it is discharged only by the leakage of the hvt PMOS, so the nodes were still at 2.05 V
at 1.72 us. At the edge at 1.740 us, B was near 0 V against 2.05 V on the lower stack node
(a_109_297#), which gives the 2.109 V. The kit's cell netlists give their MOSFETs no diffusion area,
so the nodes hold only overlap and gate capacitance. A scratch copy of the deck with ad, as, pd and
ps of W x 0.29 um on every cell MOSFET brought the figure down to 2.027 V, which is still above the
limit. The next largest at tt is 2.002 V on X0 of x19 (o22ai_1) at 4.06 us.

At ff_hot the rails alone are 1.98 V apart, so the ordinary overshoot of every edge takes all 1,198
measures (599 MOSFETs) above 1.98 V. The largest, 2.156 V, is _abc_1043_new_n37 itself at 1.701 us,
on the gate of x31's NMOS X1.

No circuit is changed. The channel's own logic keeps its gates within the limit by running on rails
inset from the supply. The sequencer's cells are the kit's, used as the kit delivers them on the
supply that the specification bounds at 1.98 V, and their overshoot at the edges is the cells' own
design, not a level that the IP makes. The gate-stress rows are therefore scoped to the MOSFETs that
the IP sizes or drives, the power bench keeps printing seq_stress_v, and the datasheet gives it with
this reason. Shown by the two power runs above and by scratch copies of the tt deck cut to 1.8 us,
with and without diffusion areas.

## Start-up stress at ss_cold on a CMFB refresh switch

With the start-up deck's clock following the supply (benches/channel_bench.inc), the `make check`
run of 3952115 gave gate_stress_v of 1.872 V at tt, 1.987 V at ss_cold and 1.961 V at ff_hot, so
the new row misses at ss_cold. The worst measure is gate to drain of XM17 in the integrator, the
switch that joins the refresh capacitor's control plate (refresh_ctl_p) to cmfb_ref while g_cm1 is
high, at 6.50 us, 1.5 us after rst_n rises. A 7 us scratch copy of that deck, with g_cm1,
refresh_ctl_p, cmfb_ref and cmfb written out, shows the cause. At ss_cold cmfb_ref and cmfb sit at
0.39 and 0.42 V, so the CMFB sources run with about 1.2 V from source to gate. In the gap between
the two CMFB phases the control plate floats, the falling phase kicks it down to 0.12 V, and g_cm1
meets it at 2.10 V on its way to 2.25 V. Over the ramp bench's frames, which start at 2.14 us, the
same switches reach 1.881 V at ss_cold. The integrator before the noise change misses too: the
start-up bench on the gate-stress branch (the landed integrator and bias generator, the bench clock
still at full swing) gives 1.981 V at ss_cold (`signoff sim signoff/ppgchannel.toml startup --corner
ss_cold --samples 0`) on the same switch, XM17. The miss was there before the noise change, which
widened it from 1.981 to 1.987 V.

Before the clock change the start-up figure at ff_hot was 1.980 V, on the drivers' clock inverter
at 60 ns, where the bench's clock swung the full 1.98 V while the supply had reached 0.12 V. The
bench's clock now follows vdd, as its driver would on the chip, and that figure is 1.961 V.

The mend sets the boosted CMFB phases against what those switches need, and raises cmfb_ref at
ss_cold. Both touch the drivers' booster cell, whose levels the drivers' redesign sets again across
the supply and temperature range, so it is not done here and signoff/pending holds the row.
