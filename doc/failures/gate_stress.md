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
the row missed at ss_cold. The worst measure is gate to drain of XM17 in the integrator, the switch
that joins the refresh capacitor's control plate (refresh_ctl_p) to cmfb_ref while g_cm1 is high,
at 6.502 us. The integrator before the noise change gave 1.981 V there on the same switch.

Before the clock change the start-up figure at ff_hot was 1.980 V, on the drivers' clock inverter
at 60 ns, where the bench's clock swung the full 1.98 V while the supply had reached 0.12 V. The
bench's clock now follows vdd, as its driver would on the chip, and that figure is 1.961 V.

### Cause

This note first put the cause in the gap between the CMFB phases. The waveforms do not bear that
out. A 7 us copy of the start-up deck at ss_cold, with vcm, cmfb_ref, refresh_ctl_p, g_cm1, adc_rst
and hold_p written out, shows g_cm1 steady near 2.18 V from 6.2 to 6.6 us. At 6.5018 us adc_rst
rises for the first time while hold_p and hold_n still sit at 0.017 V, because the deck starts every
node at zero. The bench's ADC load then joins 2 x 2 pF to vcm through its transmission gates, which
asks for 4 pF x 0.78 V = 3.1 pC. The channel's vcm pin had no local decoupling, only wiring, gates
and the switches' junctions, so the 100 Ohm source and the gates form a divider:

- vcm falls from 0.800 to 0.417 V within 0.25 ns, which puts the two gates together near 105 Ohm.
- It is back within 5 mV of 0.8 V after 4 ns, about five times (100 + 105 Ohm) x 4 pF.

With g_cm1 high, XM16 and XM17 (and XM20, XM21 on the other side) hold each 0.5 pF refresh
capacitor between vcm and cmfb_ref. cmfb_ref is the bias generator's replica output with about
0.25 pF of its own, so it follows most of the dip (0.389 to 0.133 V), and refresh_ctl_p with it
(0.116 V). g_cm1 is pulled down to 2.10 V at the same instant, which leaves 1.987 V from gate to
drain on XM17. The phase gap plays no part in this event. Every switch that joins a node to vcm
moves the reference in the same way, so the mend is on vcm itself.

### Sizing the decoupling

The charges that reach the vcm pin are listed below for one side, at the specification's largest
held span (383.3 mV, so 0.19 V per side) and the integrator's 0.25 V per side at 1 pC.

| Event | Switches | Charge per side | Net charge on vcm |
|---|---|---|---|
| First ADC reset after power-up | the bench's load | 1.57 pC | 3.1 pC, one sign |
| Common-mode plate back to vcm (tick 0) | S2F, S2S | Cs x 0.19 V = 0.77 pC | opposite signs, Cs x 2 x held common-mode error |
| Signal plate to vcm (tick 39) | S4 | 4 pF in series with 2 pF, x 0.25 V = 0.33 pC | opposite signs |
| ADC reset every frame (ticks 36 to 38) | the bench's load | 2 pF x 0.19 V = 0.38 pC | opposite signs |
| CMFB refresh, every tick of reset | XM16, XM20 | 0.5 pF x the output's common-mode error | a few fC |
| Integrator reset | XM14, XM15 | none, they join the outputs to the summing nodes | none |
| Gate edges of S2F, S2S, S4, XM16, XM20 | overlap and channel charge | about 10 fC for S2F | under 50 fC, one sign |

The trim DAC's unselected units add a steady 0.36 uA, which the source carries with 36 uV of drop.
In a frame the two sides dump opposite charges at the same edge, so only the difference in their
switches' speed and the held common-mode error reach vcm. The first reset has no such partner and
sets the size. A capacitor Cd on the pin shares the 3.1 pC within the gates' 0.4 ns, and the source
refills it with 100 Ohm x (Cd + 4 pF):

- dip = 3.1 pC / (Cd + 4 pF), so Cd = 40 pF gives 71 mV, and 79 mV at cap low (35.4 pF);
- the refill time constant is 4.4 ns, so vcm is back within 1 mV in about 20 ns;
- a whole sampler side's 0.77 pC with no partner would move vcm by 22 mV at cap low.

The limit on the dip comes from the refresh switches. At ss_cold g_cm1 sits near 2.18 V and
cmfb_ref at 0.389 V, so XM17 sees 1.79 V without a dip, and 1.94 V leaves about 0.15 V of fall on
refresh_ctl_p, roughly 0.2 V on vcm. 40 pF keeps the dip below half of that.

### Fix

The integrator holds 40 pF of MIM from vcm to vss (XCvcm, ten cells of Cf's 44.6 um size, about
20,000 um2 of MIM that can sit over the OTA's devices). The top level only wires vcm, and the
integrator's CMFB and reset share the pin with the sampler, so the capacitor sits in the
integrator's file. No gate level and no bench was changed.

### Runs

Both 7 us runs are a scratch copy of benches/startup.sp cut to 7 us, with the 20 us measures taken
out and the six nodes written out, run with `signoff sim` at ss_cold (schematic blocks, extracted
sampler core). Before is commit 885373a, after is 533ccd7.

| Figure at ss_cold, 7 us copy | Before | After |
|---|---|---|
| vcm, lowest at the first ADC reset | 0.417 V | 0.749 V |
| vcm, back within 5 mV of 0.8 V after | 4.1 ns | 12.6 ns |
| cmfb_ref, lowest around 6.5 us | 0.133 V | 0.345 V |
| refresh_ctl_p at the dip | 0.116 V | 0.346 V |
| g_cm1 at the dip | 2.100 V | 2.168 V |
| XM17 gate to drain, largest | 1.987 V at 6.502 us | 1.875 V at 4.561 us |
| gate_stress_v over 0 to 7 us | 1.987 V (XM17 gate to drain) | 1.900 V (XM19 gate to source, 6.701 us) |

The dip came out at 51 mV rather than the 64 mV that the hand figure gives with cap high (44.6 pF),
because the source already returns charge while the load's gates share it. The largest stress
after the fix is on XM19 and XM23, the g_cm2 switches, 1.900 V before and after, at 6.701 us. It is
g_cm2's boosted level, about 2.25 V, against refresh_ctl_p and cmfb at 0.355 V at the end of the
g_cm2 phase, so it follows the drivers' level and the low cmfb_ref at ss_cold. In the gap that
follows, the floating control plate is kicked to -0.002 V, but g_cm1 rises 2 ns later and meets it
below 0.9 V, so the gap adds no stress here.

The whole start-up bench, `signoff sim signoff/ppgchannel.toml startup --corner ss_cold --samples
0` on the circuits of 533ccd7 (schematic blocks, extracted sampler core), gives:

| Figure at ss_cold, start-up bench | 3952115, `make check` | 533ccd7 |
|---|---|---|
| gate_stress_v | 1.987 V (XM17 gate to drain) | 1.900 V (XM19 gate to source) |
| cm_err_mv | 3.27 mV | 3.16 mV |

So gate_stress_startup is met at ss_cold with 80 mV of margin, and within the 1.94 V that the
sweep and the crossings ask.

At ff_hot the same bench on the circuits of 533ccd7 gives 1.961 V, as before the fix (1.961 V in
the `make check` run of 3952115), and cm_err_mv of 0.90 mV (0.94 mV before). That figure is the gate to source of
the charge PMOS in the drivers' S2F booster at 14.54 us, with the S3 and S4 boosters within 4 mV
of it, so it meets the 1.98 V row and misses the 1.94 V that the sweep and the crossings ask. It
is not a vcm event, and the integrator's CMFB switches reach 1.838 V there (XM22, gate to source).
The boosters' levels belong to the drivers' redesign, so they are not changed here. The start-up
bench at tt was not rerun after the fix (1.872 V before it).

### With the regulated drivers

With the drivers of doc/switches.md (boost reference vreg from vcm), the `.ci/run` of 82d7733 gives
gate_stress_startup of 1.855 V at tt (a reset switch, XM15), 1.944 V at ss_cold (the CMFB refresh
switches XM17 and XM21, gate to source) and 1.941 V at ff_hot (XM14 of the bias generator, gate to
drain, while the supply ramps), so the 1.98 V row is met at every corner and the S2F booster's
1.961 V at ff_hot is gone. The CMFB gates now sit near 2.3 V in the channel at ss_cold (doc/switches.md), against 2.18 V
before, which takes the refresh switches 4 mV past the 1.94 V that the sweep asks.
The start-up bench at the five crossings of `make crossed` gives 1.855 to 1.925 V. signoff/pending
lists the two 1.94 V misses (gate_stress_aim_cmfb, gate_stress_aim_biasgen).

## Start-up stress at ff_hot with iref 20 % high

With iref at 12 uA, `make corners` on e4676e7 (startup.ff_hot_iref12) gives 1.998 V from power-up
on XM9 of the bias generator (gate to source) and XM40 (gate to drain), past the 1.98 V row. Their
shared node ncas_bottom rises to about 2.86 V, above the supply, for about 30 ns at 1.37 us. The
same excursion gives 1.937 V with 10 uA in a scratch copy of the deck, and it moves by 65 mV with
the simulator's tolerances. No drain or junction current flows into the node while it rises. The
model's drain charge of XM40 falls by 20 fC over the 2.3 V rise, about -9 fF against a few fF of
junction, so the node, which nothing holds while the bias comes up, runs away until XM40 conducts.
It is in the NMOS cascode bias branch, which was not changed for it. doc/corners.md (Production
trim records) has the runs.

The OTA's cascode change then put the bias generator's PMOS cascode branch at 10 uA and its NMOS
triode stack at 7.9/8 um (doc/failures/integrator.md). With those, `make corners` on 176b918 gives
1.919 V at ff_hot_iref12 (the s1 receiver of the drivers), with at most 1.264 V on XM9 and 1.774 V
on XM40, and the `.ci/run` of 66c8df2 1.937 V at ff_hot with 10 uA. Which of the two changes
removed the excursion was not run apart.
