# Switches and gate drivers

Every analog switch in the channel is a thin-oxide NMOS. The switches on vcm-level nodes
take a boosted gate from the drivers block, and S1 takes its gate from its own bootstrap
beside the sampler core. All gate nets are shared by the p and n sides.

## Switch table

| Switch | Block | Size W/L (um) | Between | Gate net | Closed (ticks) |
|---|---|---|---|---|---|
| reset | integrator | 12 / 0.15 | across each Cf | g_rst | 39 to 6 |
| CMFB (8) | integrator | 1 / 0.15 | sense and refresh caps | g_cm1, g_cm2 | clk phases in reset, g_cm1 otherwise |
| S1 | sampler | 10 / 0.15 | out_p to the signal plate | g1_p, g1_n from the bootstrap | 0 to 38 |
| S2F | sampler | 10 / 0.15 | common-mode plate to vcm | g_s2f | 0 to 35 |
| S2S + R1 | sampler | 2 / 0.15, R1 res_high_po two 0.35 / 0.665 segments (3.25 kOhm at tt) | common-mode plate to vcm | g_s2s | 0 to 37 |
| S3 | sampler | 8 / 0.15 | common-mode plate to hold_p | g_s3 | 39 to 49 |
| S4 | sampler | 8 / 0.15 | signal plate to vcm | g_s4 | 39 to 49 |

The drivers gate their inputs so that S3 and S4 cannot close while s1 or s2s is asserted,
and S2F and S2S cannot close while hold is. g_cm1 and g_cm2 come from a cross-coupled NOR
pair with a slow inverter in each feedback path, so they never overlap.

## Logic rails

At ff the supply is 1.98 V, which is also the gate-oxide limit that the project holds every
MOSFET to. Any CMOS edge overshoots its rail by a few mV to a few tens of mV, so a fan-out on
full-rail logic would see more than 1.98 V. The logic of the drivers, the S1 bootstrap and the
trim DAC therefore runs between vddl and vssl, which each block makes from a bleed current
through res_high_po resistors from vdd and to vss. In the drivers the bleed is the lift
reference current, in the bootstrap and trim DAC a long res_high_po between the two rails. The
rails sit about 60 to 110 mV inside the supply, more while the boosters draw their charge. The
block inputs (clk, rst_int, s1, s2s, s2f, hold, led and the trim pins) arrive at full swing and
are received by gates on these rails.

## Boosting

Each boosted net has its own booster, an instance of one cell (booster in
circuits/drivers.spice) with its Cb and device widths as parameters. A MIM capacitor Cb is
charged to vddl while the gate is low. Each cell makes three phases from its enable:

1. dn, the cascoded pull-down, lets go of the gate.
2. Mpre drives the gate to vddl for the delay of a slow inverter, while Cb stays isolated and
   its bottom plate stays on vss.
3. up turns the pass PMOS on, so Cb joins the gate, and one gate delay later the bottom plate
   is handed from Mbot to Mlift, which lifts it to vlift.

The gate then settles near vddl + vlift Cb / (Cb + load), because Cb only adds the lift on top
of a gate that is already at vddl. On turn-off, up falls first, the bottom plate returns to vss
while the gate is isolated, and only then does dn pull the gate down. In this order the bottom
plate never floats while Cb gives or takes charge, so every device of the cell keeps about vddl
or less across its gate. The pass PMOS has its gate on the bottom plate while the gate is
boosted, and the pull-down has a cascode NMOS with its gate on vddl.

vlift is a 10/1 um diode-connected NMOS on the lift reference current. The lift charge
therefore does not come from the vcm pin. The S3 booster has a smaller Cb than S4, because
S3's drain (the common-mode plate) drops by up to a quarter of a volt when S4 closes on the
same edge, and with the full boost S3 saw 1.98 V from gate to drain at ff_cold.

Mpre sits between vddl and the boosted gate with its own gate at vddl, so at ff_hot it leaks
while the gate is high and the boosted levels fall by up to 150 mV over a long high phase
(g_s2s_droop_mv). They stay above 2.2 V there.

S1's bootstrap uses the same order with its bottom plate lifted onto out_p (out_n) through an
NMOS whose gate is the boosted output. It has no pre-drive, because its gate rises up to the
input plus vddl. Instead the charge PMOS feeds most of the gate charge from vddl while the
bottom plate is still held, so S1's gate-source voltage stays near vddl over the 0.52 to
1.08 V output range.

## Results

Figures from `signoff sim benches/blocks/blocks.toml drivers_block --corner X` after `make
build`, schematic, with the configuration's integration method (gear, from the [spice]
options). On-resistance is measured on replicas of each switch whose gate is set to the lowest
high level seen in the transient, with the node at 0.52, 0.80 and 1.08 V (the reset switch at
0.80 V only). S1 replicas take their own bootstrap's gate-source voltage at each level. The
stress figures are the largest gate-source or gate-drain voltage of any MOSFET of each block,
booster internals included, from the second frame on.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| g_rst high (V) | 2.298 | 2.156 | 2.370 |
| g_cm1 / g_cm2 high (V) | 2.268 / 2.268 | 2.131 / 2.124 | 2.359 / 2.359 |
| g_s2f / g_s2s high (V) | 2.252 / 2.255 | 2.154 / 2.147 | 2.327 / 2.333 |
| g_s3 / g_s4 high (V) | 2.217 / 2.336 | 2.107 / 2.201 | 2.294 / 2.432 |
| S1 gate high, absolute (V) | 2.648 | 2.507 | 2.744 |
| S1 gate-source at 0.52 / 0.80 / 1.08 V (V) | 1.575 / 1.574 / 1.567 | 1.431 / 1.431 / 1.424 | 1.684 / 1.674 / 1.656 |
| g_s2s droop over its high phase (mV) | 102 | -11 | 148 |
| vgs_max_v, all switches (V) | 1.594 | 1.498 | 1.713 |
| vgd_max_v, all switches (V) | 1.637 | 1.498 | 1.765 |
| drivers_stress_v, every MOSFET of the drivers (V) | 1.750 | 1.703 | 1.910 |
| bootstrap_stress_v (V) | 1.758 | 1.616 | 1.912 |
| sampler_stress_v (V) | 1.637 | 1.498 | 1.765 |
| logic rail inset, top / bottom, least (mV) | 84 / 71 | 69 / 64 | 107 / 73 |
| slowest rise, 0.2 to 1.8 V (ns) | 0.87 | 1.76 | 0.52 |
| slowest fall, 1.8 to 0.2 V (ns) | 0.45 | 0.80 | 0.38 |
| CMFB dead time, least (ns) | 1.25 | 2.50 | 0.72 |
| ron_s1 lo / mid / hi (Ohm) | 92 / 95 / 99 | 104 / 110 / 116 | 98 / 100 / 103 |
| ron_s2f lo / mid / hi (Ohm) | 90 / 123 / 271 | 89 / 133 / 416 | 105 / 145 / 324 |
| ron_s2s lo / mid / hi (Ohm) | 484 / 711 / 1895 | 470 / 730 / 2720 | 528 / 780 / 2133 |
| ron_s3 lo / mid / hi (Ohm) | 116 / 168 / 451 | 114 / 177 / 677 | 137 / 199 / 553 |
| ron_s4 lo / mid / hi (Ohm) | 111 / 150 / 316 | 108 / 155 / 400 | 130 / 176 / 371 |
| S3 + S4, worst level (Ohm) | 767 | 1077 | 924 |
| ron_rst at 0.80 V (Ohm) | 104 | 109 | 125 |
| average supply current, drivers, bootstrap and sampler (uA) | 25.4 | 20.6 | 32.9 |

The vcm-side switches (S2F, S2S, S4) only conduct with their node at vcm, so their 1.08 V
column is a bound and not an operating point. At ss_cold S2S sees 730 Ohm at vcm, which
with R1 of about 3.7 kOhm (res high) and Cs of 4.46 pF gives a 19.8 ns time constant against
the 26.7 ns budget (a third of the 80 ns from S2F to S2S). R1 at the resistor corners was taken
from its tt value and the 14% corner spread, not printed by the bench. S3 plus S4 stays under
5 kOhm and the reset switch under 200 Ohm at every corner in the table, and every boosted gate
rises within 2 ns at ss_cold.

On the whole channel the ramp bench gives the largest gate-source or gate-drain voltage of any
MOSFET (gate_stress_v) as follows, schematic, each from `signoff sim signoff/ppgchannel.toml ramp
--corner X` after `make build`. The ss_hot and ff_cold runs used a copy of
sweep/ppgchannel_sweep.toml with the ramp bench of signoff/ppgchannel.toml added. The last column
is the figure with the earlier drivers: ff_hot from the same bench run here on them (2.617 V),
the others as the earlier ramp runs recorded them.

| Corner | gate_stress_v (V) | Largest on | Landed drivers (V) |
|---|---|---|---|
| tt | 1.790 | gate-source of the s2s booster's delay inverter | 2.43 |
| ss_cold | 1.876 | gate-source of a CMFB switch (XM23) | 2.21 |
| ff_hot | 1.916 | gate-source of Mpass in the S1 bootstrap | 2.62 |
| ss_hot | 1.646 | gate-drain of a CMFB switch (XM17) | 2.17 |
| ff_cold | 1.926 | gate-source of Mpass in the S1 bootstrap | 2.62 |

With the drawn sampler core extracted, the `make check` run of the README gives 1.799 V at tt,
1.873 V at ss_cold and 1.961 V at ff_hot (the latter two on a CMFB switch and on Mchg of the S2F
booster), and the corner sweep 1.637 V at ss_hot and 1.979 V at ff_cold, on Mchg of the S2F
booster (doc/corners.md).
