# Switches and gate drivers

Every analog switch in the channel is a thin-oxide NMOS. The switches on vcm-level nodes
take a boosted gate from the drivers block, and S1 carries its own bootstrap inside the
sampler. All gate nets are shared by the p and n sides.

## Switch table

| Switch | Block | Size W/L (um) | Between | Gate net | Closed (ticks) |
|---|---|---|---|---|---|
| reset | integrator | 20 to 40 / 0.15 | across each Cf | g_rst | 39 to 6 |
| CMFB (about 8) | integrator | 2 / 0.15 | sense and refresh caps | g_cm1, g_cm2 | clk phases in reset, g_cm1 otherwise |
| S1 | sampler | 10 / 0.15 | out_p to the signal plate | bootstrapped, internal | 0 to 38 |
| S2F | sampler | 10 / 0.15 | common-mode plate to vcm | g_s2f | 0 to 35 |
| S2S + R1 | sampler | 2 / 0.15, R1 res_high_po 0.35 / 2.3 (3.25 kOhm at tt) | common-mode plate to vcm | g_s2s | 0 to 37 |
| S3 | sampler | 8 / 0.15 | common-mode plate to hold_p | g_s3 | 39 to 49 |
| S4 | sampler | 8 / 0.15 | signal plate to vcm | g_s4 | 39 to 49 |

The drivers gate their inputs so that S3 and S4 cannot close while s1 or s2s is asserted,
and S2F and S2S cannot close while hold is. g_cm1 and g_cm2 come from a cross-coupled NOR
pair with slow inverters in its feedback, so they never overlap.

## Boosting

Each boosted net has its own booster. A MIM capacitor Cb is charged to vdd while the gate
is low. When the gate is asserted, a PMOS whose n-well sits on the top plate connects Cb
to the gate, and the bottom plate is lifted from vss to vlift. The gate then settles at
r (vdd + vlift), where r = Cb / (Cb + load) is about 0.9. vlift is a 10/1 um
diode-connected NMOS fed about 10 uA through res_high_po, and it sits near 0.6 to 0.8 V.
The lift charge therefore does not come from the vcm pin.

We chose this lower lift over a clamp. A diode clamp settles by bleeding charge through a
device in subthreshold, so by our estimate it would droop a held-high gate by roughly
90 mV per decade of time at ff_hot. The price is the ss_cold level, which is about 2.1 V
where vcm + vdd would give 2.42 V. S2S was sized at that level.

Every internal node of a booster stays within vdd of its neighbours. The pull-down has a
cascode NMOS with its gate on vdd, and the pass PMOS gate follows the bottom plate.

S1 uses the same circuit with its bottom plate lifted onto out_p (out_n), so its
gate-source voltage stays near 0.9 vdd over the 0.52 to 1.08 V output range.

## Results

Figures from `signoff sim signoff/ppgchannel.toml drivers_block --corner X`, schematic,
and `signoff sim signoff/ppgchannel.toml sampler_block --corner X`, schematic. On-resistance
is measured on replicas of each switch whose gate is set to the lowest high level seen in
the transient, with the node at 0.52, 0.80 and 1.08 V. S1 replicas take their own
bootstrap's gate-source voltage at each level.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| g_rst high (V) | 2.196 | 2.063 | 2.316 |
| g_cm1 / g_cm2 high (V) | 2.248 / 2.225 | 2.130 / 2.084 | 2.367 / 2.349 |
| g_s2f / g_s2s high (V) | 2.307 / 2.285 | 2.178 / 2.159 | 2.421 / 2.394 |
| g_s3 / g_s4 high (V) | 2.269 / 2.269 | 2.129 / 2.129 | 2.390 / 2.390 |
| S1 gate high, absolute (V) | 2.744 | 2.601 | 2.870 |
| g_s2s rise over its high phase (mV) | 58 | 84 | 38 |
| vgs_max_v, all switches (V) | 1.672 | 1.530 | 1.813 |
| vgd_max_v, all switches (V) | 1.721 | 1.576 | 1.865 |
| slowest rise, 0.2 to 1.8 V (ns) | 1.02 | 1.75 | 0.75 |
| slowest fall, 1.8 to 0.2 V (ns) | 0.41 | 0.50 | 0.37 |
| CMFB dead time, least (ns) | 0.76 | 1.31 | 0.63 |
| ron_s1 lo / mid / hi (Ohm) | 87 / 89 / 92 | 94 / 98 / 103 | 93 / 96 / 97 |
| ron_s2f lo / mid / hi (Ohm) | 85 / 109 / 192 | 91 / 139 / 507 | 93 / 108 / 151 |
| ron_s2s lo / mid / hi (Ohm) | 447 / 608 / 1181 | 491 / 807 / 4310 | 433 / 537 / 799 |
| ron_s3 lo / mid / hi (Ohm) | 108 / 142 / 265 | 116 / 182 / 772 | 117 / 138 / 196 |
| ron_s4 lo / mid / hi (Ohm) | 108 / 142 / 265 | 116 / 182 / 771 | 117 / 138 / 196 |
| S3 + S4, worst level (Ohm) | 529 | 1543 | 391 |
| average supply current, drivers and sampler (uA) | 19.2 | 15.4 | 25.6 |
| held full scale, sampler_block (mV) | 327.6 | 340.0 | 314.0 |
| held INL, endpoint fit (% of full scale) | 0.0012 | 0.0011 | 0.0012 |
| settling error 200 ns after the hold edge (mV) | 0.0008 | 0.0018 | 0.0065 |

The largest gate voltages occur on S1 and S3, and every one stays below the 1.98 V device
limit at ff_hot. Stress inside the boosters themselves is not printed by the bench.

The vcm-side switches (S2F, S2S, S4) only conduct with their node at vcm, so their 1.08 V
column is a bound and not an operating point. At ss_cold S2S sees 0.81 kOhm at vcm, which
with R1 of about 3.7 kOhm (res high) and Cs of 4.46 pF gives a 20 ns time constant
against the 26.7 ns budget. R1 at the resistor corners was taken from its tt value and the
14% corner spread, not printed by the bench.

The boosted levels rise slowly while a gate is held high, by up to 84 mV at ss_cold,
because vlift recovers after the CMFB boosters stop toggling. This is in the direction of
more drive and stays inside the stress limit at ff_hot.
