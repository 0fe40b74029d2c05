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

The drivers gate their inputs so that S3 and S4 cannot close while s1 is asserted, and S2F and
S2S cannot close while the hold enable is. s1 covers s2f and s2s in the frame, so the hold enable
also waits for both.

## Boost reference

Every booster charges its capacitor from vreg and lifts its bottom plate to vreg, so a boosted
gate settles near vreg (1 + Cb / (Cb + load)). vreg is regulated from the vcm pin:

    vreg = vcm (1 + Rfb1 / Rfb2) = 1.3 V

An NMOS pair compares the divided vreg with vcm, and a PMOS from vdd feeds vreg, with a Miller
capacitor from vreg to its gate and 14 pF on vreg. The divider draws 10 uA as a standing load, so
the output pole stays above the loop's crossover at light load. vcm only sees a gate, and the
boosters' charge comes from vdd. The loop is slow against the boosters' charge: with 7 pF on
vreg it fell to 1.22 V at ss_cold when the reset, S3 and S4 boosters fired together and rose to
1.38 V after the reset phase (scratch copy of the drivers bench), and a high gate follows vreg
through its lift.

The boosted level is therefore roughly supply-independent rather than tracking the switch
threshold. The two limits it serves are both absolute: the oxide limit (1.94 V from gate to source
or drain at the crossings) and the switches' on-resistance at the slowest corner. With about
2.0 to 2.25 V at every corner, the reset switch holds 200 Ohm at ff and 85 C, where the old diode
lift fell with the threshold, and S3 stays within the oxide limit at 1.98 V and -20 C. The old
lift also moved with the supply through vddl, which is why S3's booster once had to be made
weaker than the others (doc/failures/drivers.md).

## Boosting

Each boosted net has its own booster, an instance of one cell (booster in
circuits/drivers.spice, 12 MOSFETs) with its Cb and device widths as parameters. The cell takes
one low-active enable, enb, and makes two phases from it with two inverters on vreg:

1. enb falls and releases the cascoded pull-down (Mcas, Mdn).
2. en rises and turns Mpass on through Mxdn, which pulls its gate (pgate) to the bottom plate.
   Cb, charged to vreg, shares its charge with the gate while Mbot still holds the bottom plate.
3. liftb falls one slow inverter later and hands the bottom plate from Mbot to Mlift, a PMOS from
   vreg, which lifts the plate, the top plate and the gate by vreg.

On turn-off, enb turns on the pull-down while Mpass is still on, and liftb returns the bottom
plate to vss. The gate and both plates fall together, and Mpass turns itself off once the top
plate is near vreg, since its gate is then parked at vreg by Mxup. Mchg, whose gate is the
boosted output, recharges Cb from vreg while the gate is low.

The cell keeps every device within about vddl:

- en and liftb swing between vssl and vreg, so Mxdn and Mbot see at most vreg plus the few tenths
  of a volt by which the bottom plate dips while Cb first shares its charge.
- pgate is parked at vreg, not vddl, so Mpass sees at most vreg from gate to drain when the gate
  is low.
- The cascode's gate is on vreg, because a neighbour's edge in the drawn core can kick a low gate
  below vss.

While the gate is high, Mlift holds the bottom plate on vreg, so a kick on the gate is taken by
Cb against a stiff plate. S2F's booster also has a weak pull-down (1 um), so g_s2f falls in about
1 ns. When S2F opens, its 15.3 fF to g_s2s in the drawn core then moves g_s2s down by 108 mV
at ss_cold, against 188 mV with a 0.35 ns fall and 0.26 V with the old cell (scratch copies of
the drivers bench at ss_cold, extracted core). The boosted node has no DC path, so g_s2s stays
that much lower until S2S opens 80 ns later, and this step is most of the bench's g_s2s droop.
S2S's lowest gate level is 2.06 V at ss_cold against 1.78 V with the old drivers.

The cell has no pre-drive PMOS, so no device conducts from a high gate back to a lower rail, and
the level follows vreg while the gate is high.

The S3 booster carries the core's 40 fF of wiring on g_s3 with a Cb of 14 um a side, and its
level is within 0.1 V of the others at every corner.

## Reset gate keeper

A booster lifts its gate only on an edge of its enable, and the sequencer asserts rst_int from
power-up on and for as long as rst_n is low. The reset booster alone would therefore leave g_rst
low until tick 39 of the first frame, and a gate lifted once would droop through leakage over a
long reset. A second cell on g_rst (keeper in circuits/drivers.spice, 12 MOSFETs) holds the gate
whenever rst_int is asserted:

- Two 128 fF MIM capacitors are driven in antiphase between vss and vreg from pclk and pclk_b,
  which follow clk while rst_int is asserted and hold is not.
- Each top plate is charged to vcm through a cross-coupled NMOS while its bottom plate is low and
  handed to g_rst through a cross-coupled PMOS while it is high, so g_rst settles near
  vcm + vreg, about 2.05 V, whatever leaks from it.
- Both output PMOS share one well, which two small PMOS tie to the higher top plate.
- While the integrator integrates both bottom plates rest low, so no top plate is left high
  against the low gate. In hold the pump rests with bot_b up, the state of every other half tick,
  so it puts no edge on vcm while the ADC samples.

pclk_b is the NOR of ph1 and hold, and pclk its inverse, so the keeper's clock stands still while
the integrator integrates. pclk_b reaches bot_b one gate ahead of bot_a, so bot_b falls before
bot_a rises.

In every frame the booster lifts g_rst at tick 39 as before, and the keeper takes it down to near
its own level over ticks 49 to 6, so the reset switch opens from about 2.05 to 2.10 V (g_rst lowest
in the results below). The reset booster's pull-down is 2 um wide instead of 6 um. After a long
reset held by the keeper, the booster's pass device is barely on, and a 6 um pull-down emptied the
gate in 0.12 ns while Cb's top plate stayed up (1.96 V on the booster's charge device at tt). g_rst
now falls in 1.03 to 1.26 ns in the bench at the three corners, and the top plate follows it.

The keeper's largest stress in the drivers bench is 1.81 V at tt and 1.85 V at the crossings, from
gate to drain of an output PMOS when the booster lifts g_rst at tick 39 while the low top plate
sits at vcm. The stb and noise benches set g_rst to
2.45 and 2.3 V. Scratch copies of both with g_rst at 2.05 V in their reset states, run with
`signoff sim` on the circuits of bdc7be6, gave pm_dm 67.50 and pm_cm 65.06 deg at tt, 66.88 and
63.92 deg at ss_cold, and 104.36 and 122.44 uV of held noise at tt and ff_hot, the figures of the
decks as they stand within the last digit.

From power-up the keeper only pumps once vreg is near 0.9 V, and the boost reference settles
about 1.5 us after a fast supply ramp at ss_cold, so rst_n must stay low for 2 us after the supply
is up (doc/corners.md, Power-up sequences).

## CMFB phases

ph1 = clk or not rst_int, so g_cm1 and g_cm2 alternate on every clock edge while rst_int is
asserted (the reset phase) and g_cm1 stays closed otherwise. Each phase's enable is a NAND of
ph1 (or its inverse) and the other phase's enable delayed by an RC (65 kOhm res_high_po and a
3 um MIM). The delay covers the other gate's fall, so the phases never overlap. The CMFB path that
toggles every tick is the NOR for ph1_b, one inverter, the two NANDs and the two booster cells,
38 MOSFETs in all.

The refresh switches pass vcm, cmfb_ref (about 0.4 to 0.7 V), the outputs and the CMFB node onto
0.5 pF and 1 pF. Their eight gates are only about 10 fF per phase, against the bench's 60 fF for
switches and route, and a booster's level rises towards 2 vreg as its load shrinks. With the
bench's load in mind alone, g_cm1 reached 2.51 V in the channel and a refresh switch 2.00 V
(doc/failures/drivers.md). Each CMFB gate therefore carries a fixed 40 fF MIM load inside the
drivers, and its booster has a 2 um Mchg that recharges Cb within a half tick.

From power-up, a 3 us copy of benches/startup.sp (supply and vcm ramped from zero over 1 us,
extracted core, run with `signoff sim` from a scratch configuration on commit 7dff22d) gives
g_cm1 at most 2.29 V at ss_cold, 2.31 V at tt and 2.34 V at ff_hot. vreg rises with vcm and
peaks at 1.32 to 1.35 V, so no booster passes its level while the supply comes up. The largest
gate-source or gate-drain voltage from time zero is then 1.758 V in the integrator (a refresh
switch, ss_cold) and 1.878 V in the drivers (the rst_int receiver, ff_hot). The copy stops at
3 us, before the ADC load's first reset and the release of rst_n, so it does not cover the vcm
dip of that reset.

## Logic rails

At 1.98 V a CMOS edge that overshoots its rail by a few mV would put its fan-out past the oxide
limit. The logic of the drivers therefore runs between vddl and vssl, inside the supply by a
6 uA bleed (Rbleed) across Rtop and Rbot, and the two inverters in each booster run between vssl
and vreg. The block inputs (clk, rst_int, s1, s2s, s2f, hold) arrive at full swing and are
received by gates on vddl and vssl. The receiver of s1 then sets the drivers' largest stress,
1.89 V at 1.98 V.

## S1 bootstrap

S1's bootstrap (circuits/bootstrap.spice, not changed here) charges its capacitor to its own vddl
and lifts the bottom plate onto out_p (out_n) through an NMOS whose gate is the boosted output. It
has no pre-drive, because its gate rises up to the input plus vddl. Instead the charge PMOS feeds
most of the gate charge from vddl while the bottom plate is still held, so S1's gate-source
voltage stays near vddl over the 0.52 to 1.08 V output range.

## Device count

The drivers block has 137 MOSFETs: seven booster cells of 12, the keeper's 12, 36 in the phase,
CMFB and keeper clock logic and 5 in the boost reference, against 217 before the redesign. The 38 of
the CMFB path switch on every tick of the reset phase, the keeper and its clock (18) on every tick
of the reset phase outside hold and all through rst_n low, and the other boosters once or twice a
frame.

## Results

Figures from `signoff sim benches/blocks/blocks.toml drivers_block --corner C --samples 0 -j 1` at
tt, ss_cold and ff_hot, one run each through sweep/corners.py, on commit bdc7be6 after `make build
layout`, with the drawn sampler core's capacitance-only extraction (benches/blocks/blocks.toml now
names its layout, as signoff/ppgchannel.toml does) and the drivers and bootstrap as schematics. The
bench's edges are taken from 10 to 90 % of its supply, and the CMFB dead time at 10 %. On-resistance
is measured on replicas of each switch whose gate is set to the lowest high level seen in the
transient, with the node at 0.52, 0.80 and 1.08 V (the reset switch at 0.80 V only). S1 replicas
take their own bootstrap's gate-source voltage at each level. The stress figures are the largest
gate-source or gate-drain voltage of any MOSFET of each block, booster internals included, from the
second frame on.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| g_rst high (V) | 2.176 | 2.200 | 2.135 |
| g_cm1 / g_cm2 high (V) | 2.100 / 2.057 | 2.129 / 2.078 | 2.061 / 2.028 |
| g_s2f / g_s2s high (V) | 2.144 / 2.190 | 2.193 / 2.235 | 2.075 / 2.123 |
| g_s3 / g_s4 high (V) | 2.147 / 2.177 | 2.183 / 2.210 | 2.095 / 2.127 |
| g_s2s lowest over its high phase (V) | 2.023 | 2.059 | 1.945 |
| g_s3 lowest in hold (V) | 2.060 | 2.108 | 2.017 |
| g_rst lowest (V) | 2.078 | 2.099 | 2.052 |
| g_s2s droop over its high phase (mV) | 79 | 62 | 98 |
| slowest rise, 10 to 90 % of vdd (ns) | 1.03 | 1.60 | 0.81 |
| slowest fall, 90 to 10 % of vdd (ns) | 1.11 | 1.26 | 1.03 |
| CMFB dead time, least (ns) | 1.58 | 2.68 | 1.05 |
| ron_rst at 0.80 V (Ohm) | 112 | 113 | 123 |
| ron_s2f lo / mid / hi (Ohm) | 95 / 140 / 423 | 89 / 136 / 455 | 110 / 162 / 473 |
| ron_s2s lo / mid / hi (Ohm) | 521 / 834 / 3484 | 496 / 826 / 4841 | 570 / 920 / 3980 |
| ron_s3 lo / mid / hi (Ohm) | 118 / 174 / 518 | 112 / 168 / 540 | 136 / 196 / 525 |
| ron_s4 lo / mid / hi (Ohm) | 116 / 166 / 432 | 109 / 160 / 449 | 133 / 186 / 442 |
| S3 + S4, worst level (Ohm) | 951 | 989 | 967 |
| ron_s1 lo / mid / hi (Ohm) | 93 / 97 / 100 | 106 / 112 / 119 | 98 / 101 / 104 |
| vgs_max_v / vgd_max_v, all switches (V) | 1.566 / 1.611 | 1.569 / 1.569 | 1.696 / 1.740 |
| drivers_stress_v (V) | 1.814 | 1.811 | 1.892 |
| bootstrap_stress_v (V) | 1.793 | 1.592 | 1.927 |
| sampler_stress_v (V) | 1.611 | 1.569 | 1.740 |
| logic rail inset, top / bottom, least (mV) | 95 / 78 | 86 / 71 | 107 / 89 |
| average supply current, drivers, bootstrap and sampler (uA) | 36.0 | 33.3 | 40.8 |

At every corner the reset switch is under 200 Ohm, S3 plus S4 under 5 kOhm, every driven edge
within 2 ns and the CMFB phases apart by at least 1.05 ns. The vcm-side switches (S2F, S2S, S4)
only conduct with their node at vcm, so their 1.08 V column is a bound and not an operating point.
S2S's figure includes the step when S2F opens. With R1 of about 3.7 kOhm at res high and Cs of
4.46 pF, (R1 + Ron of S2S) Cs is 20.2 ns at ss_cold against the 26.7 ns budget (a third of the 80
ns from S2F to S2S). R1 at the resistor corners is its tt value and the 14 % corner spread, not a
figure of the bench.

The three blocks draw 36.0 uA at tt against 25.4 uA with the old drivers, over the 30 uA of the
power budget for drivers, boosters and switches. Most of the rise is the boost reference's
standing 10 uA divider and 3 uA amplifier, which replaced a 13 uA lift bias that also fed the
logic rails, plus the rails' own 6 uA bleed and the CMFB gates' fixed load.

### Crossed corners

Figures from `signoff sim sweep/crossed.toml drivers_block --corner C --samples 0 -j 1` at each of
ss_cold_hv_rchi, ss_cold_lv_rclo, ss_hot_lv_rclo, ff_hot_lv_rchi, ff_hot_lv_rclo, ff_cold_hv_rchi,
ff_hot_hv_rchi, tt_cold_lv_rchi, tt_cold_lv_rclo, tt_hot_hv_rchi and tt_hot_hv_rclo, one run each
through sweep/corners.py, on commit bdc7be6, with the drawn core extracted. signoff met every row of
the drivers bench there (sweep_edge_fall, sweep_cmfb_dead_time, sweep_reset_switch, sweep_s3_s4 and
the three stress rows at 1.98 V) except sweep_edge_rise at ss_cold_hv_rchi: g_cm1 rises in 2.55 ns
and g_cm2 in 2.11 ns there. At 1.98 V the 90 % threshold is 1.78 V, and the CMFB gates settle at
about 2.09 V in the bench during the reset phase, so the last part of their rise counts. The other
gates rise within 1.61 ns there.

| Figure | ss_cold_hv_rchi | ss_cold_lv_rclo | ss_hot_lv_rclo | ff_hot_lv_rchi | ff_hot_lv_rclo | ff_cold_hv_rchi | ff_hot_hv_rchi | tt_cold_lv_rchi | tt_cold_lv_rclo | tt_hot_hv_rchi | tt_hot_hv_rclo |
|---|---|---|---|---|---|---|---|---|---|---|---|
| g_rst high (V) | 2.205 | 2.134 | 2.134 | 2.201 | 2.133 | 2.210 | 2.205 | 2.205 | 2.136 | 2.204 | 2.136 |
| g_cm1 / g_cm2 high (V) | 2.131 / 2.090 | 2.052 / 2.018 | 2.065 / 2.024 | 2.139 / 2.085 | 2.061 / 2.025 | 2.128 / 2.081 | 2.138 / 2.088 | 2.129 / 2.080 | 2.051 / 2.018 | 2.142 / 2.087 | 2.063 / 2.027 |
| g_s2f / g_s2s high (V) | 2.195 / 2.236 | 2.080 / 2.124 | 2.087 / 2.130 | 2.193 / 2.238 | 2.077 / 2.127 | 2.192 / 2.239 | 2.193 / 2.237 | 2.192 / 2.237 | 2.077 / 2.126 | 2.198 / 2.242 | 2.081 / 2.127 |
| g_s3 / g_s4 high (V) | 2.188 / 2.215 | 2.101 / 2.133 | 2.096 / 2.128 | 2.179 / 2.206 | 2.094 / 2.126 | 2.190 / 2.218 | 2.182 / 2.210 | 2.186 / 2.214 | 2.100 / 2.133 | 2.184 / 2.211 | 2.097 / 2.130 |
| g_s2s lowest over its high phase (V) | 2.058 | 1.950 | 1.961 | 2.057 | 1.949 | 2.067 | 2.057 | 2.061 | 1.954 | 2.063 | 1.958 |
| g_s3 lowest in hold (V) | 2.111 | 2.026 | 2.010 | 2.103 | 2.014 | 2.111 | 2.105 | 2.108 | 2.025 | 2.105 | 2.015 |
| g_rst lowest (V) | 2.090 | 2.055 | 2.043 | 2.097 | 2.049 | 2.095 | 2.092 | 2.099 | 2.056 | 2.094 | 2.048 |
| g_s2s droop over its high phase (mV) | 67 | 86 | 89 | 73 | 96 | 70 | 78 | 64 | 88 | 72 | 93 |
| slowest rise, 10 to 90 % of vdd (ns) | 2.55 | 1.60 | 0.86 | 0.59 | 0.55 | 1.22 | 0.85 | 1.13 | 1.11 | 0.96 | 1.00 |
| slowest fall, 90 to 10 % of vdd (ns) | 1.29 | 1.28 | 1.51 | 1.05 | 1.10 | 0.91 | 1.01 | 1.05 | 1.10 | 1.16 | 1.21 |
| CMFB dead time, least (ns) | 2.23 | 1.72 | 1.26 | 2.12 | 1.20 | 1.85 | 1.80 | 2.43 | 1.44 | 1.83 | 1.06 |
| ron_rst at 0.80 V (Ohm) | 115 | 124 | 159 | 115 | 124 | 62 | 116 | 92 | 100 | 126 | 135 |
| ron_s2f lo / mid / hi (Ohm) | 89 / 134 / 440 | 97 / 166 / 1205 | 130 / 208 / 832 | 104 / 140 / 295 | 111 / 162 / 475 | 53 / 73 / 171 | 104 / 139 / 290 | 78 / 111 / 310 | 84 / 133 / 724 | 108 / 151 / 346 | 116 / 177 / 588 |
| ron_s2s lo / mid / hi (Ohm) | 496 / 828 / 4906 | 564 / 1152 / 29989 | 747 / 1321 / 9322 | 513 / 738 / 1781 | 567 / 910 / 3805 | 378 / 560 / 1638 | 513 / 738 / 1781 | 433 / 680 / 2727 | 487 / 901 / 11608 | 587 / 872 / 2406 | 650 / 1091 / 5738 |
| ron_s3 lo / mid / hi (Ohm) | 111 / 167 / 530 | 120 / 201 / 1246 | 162 / 257 / 989 | 129 / 171 / 345 | 136 / 197 / 533 | 66 / 90 / 207 | 128 / 171 / 342 | 97 / 137 / 370 | 103 / 161 / 750 | 134 / 186 / 408 | 143 / 217 / 672 |
| ron_s4 lo / mid / hi (Ohm) | 109 / 159 / 441 | 117 / 186 / 860 | 157 / 241 / 777 | 127 / 166 / 313 | 133 / 187 / 448 | 65 / 87 / 182 | 127 / 165 / 311 | 95 / 131 / 316 | 101 / 150 / 548 | 131 / 179 / 366 | 140 / 205 / 552 |
| S3 + S4, worst level (Ohm) | 972 | 2106 | 1767 | 659 | 981 | 389 | 653 | 686 | 1298 | 773 | 1224 |
| ron_s1 lo / mid / hi (Ohm) | 80 / 83 / 85 | 110 / 117 / 125 | 145 / 153 / 163 | 119 / 124 / 130 | 123 / 129 / 137 | 50 / 52 / 53 | 97 / 99 / 102 | 90 / 94 / 99 | 93 / 97 / 103 | 98 / 101 / 104 | 100 / 103 / 106 |
| vgs_max_v / vgd_max_v, all switches (V) | 1.738 / 1.771 | 1.471 / 1.471 | 1.466 / 1.466 | 1.565 / 1.565 | 1.464 / 1.464 | 1.742 / 1.773 | 1.732 / 1.784 | 1.572 / 1.572 | 1.471 / 1.471 | 1.737 / 1.788 | 1.701 / 1.740 |
| drivers_stress_v (V) | 1.898 | 1.800 | 1.848 | 1.828 | 1.802 | 1.894 | 1.892 | 1.824 | 1.808 | 1.898 | 1.896 |
| bootstrap_stress_v (V) | 1.923 | 1.580 | 1.570 | 1.570 | 1.568 | 1.952 | 1.928 | 1.613 | 1.579 | 1.955 | 1.943 |
| sampler_stress_v (V) | 1.771 | 1.471 | 1.466 | 1.565 | 1.464 | 1.773 | 1.784 | 1.572 | 1.471 | 1.788 | 1.740 |
| logic rail inset, top / bottom, least (mV) | 105 / 87 | 86 / 71 | 86 / 70 | 87 / 73 | 87 / 73 | 105 / 86 | 107 / 90 | 86 / 71 | 86 / 71 | 105 / 87 | 105 / 87 |
| average supply current, drivers, bootstrap and sampler (uA) | 36.0 | 39.4 | 38.1 | 31.8 | 37.3 | 34.2 | 34.5 | 32.6 | 38.4 | 34.2 | 40.7 |

The worst S2S case for the time constant is ss_cold_hv_rchi: (3.7 + 0.83) kOhm x 4.46 pF =
20.2 ns. At the res and cap low corners, where S2S reads up to 1.32 kOhm, R1 is about 2.8 kOhm
and Cs about 3.5 pF, which gives 15 ns.

The drivers hold 1.94 V at every corner and crossing (1.898 V at most, on the S2F booster's
pull-down). The S1 bootstrap does not: at the 1.98 V crossings it reaches 1.923 to 1.955 V, and
1.927 V at the locked ff_hot, on the gate-source pair of its Mpass at the first S1 edge of a frame, where its
pgate overshoots the bootstrap's vddl while S1's gate is kicked below vss. With the old drivers
the crossed row read 1.915 V at ff_cold_hv_rchi. The figure moves by tens of mV with the timing
of the S2F and S2S edges that start on the same clock edge (doc/failures/drivers.md), but the
overshoot is the bootstrap's own, and it stays open against the 1.94 V aim.

### Whole channel

`signoff sim signoff/ppgchannel.toml ramp --corner tt --samples 0` on commit 7dff22d (extracted
core) meets every row of the ramp bench: convert_tt 321.2 mV, INL 0.0015 %, settling 0.0018 mV
and gate_stress 1.864 V. The last is on the gate-drain pair of a reset switch (XM15) at the start
of reset. In the channel the reset gate carries two 12/0.15 um switches and no route, far less
than the bench's 200 fF, so g_rst settles nearer 2 vreg than in the bench. The drivers' own
largest figure there is 1.766 V (the s2s receiver).

The same bench at ff_hot and ss_cold (same commit) gives INL 0.0021 % and 0.0121 %, settling
0.0015 mV at both, and gate_stress 1.915 V (ff_hot, the S2F booster's Mdn from gate to drain) and
1.944 V (ss_cold, the CMFB refresh switch XM17 from gate to source, with cmfb_ref low and g_cm1
at the channel's level of about 2.3 V). The ss_cold figure meets the 1.98 V row but not the
1.94 V aim, and the INL there is higher than the landed 0.0014 %, though far inside 0.1 %.
The stb and noise benches at tt (`signoff sim signoff/ppgchannel.toml stb --corner tt --samples 0`
and the same for noise) do not simulate the drivers, and they read as before: pm_cm 74.5 deg,
pm_dm 75.7 deg and 101.8 uV.

A two-frame copy of benches/ramp.sp (warmup=1 steps=1, 4.24 us, in /tmp, run with `signoff sim`
from a scratch configuration at tt) took 276.7 s of ngspice analysis time with the old drivers
and 155.2 s with these (commit b0b5355, before the CMFB gates' fixed load), both run side by side
on the same machine: 130 and 73 s per 2 us frame. Accepted time points went from 12,440 to
11,907 and iterations from 47,368 to 40,716. An earlier pair, not run side by side (the old
drivers, and commit d5b966a of these), gave 252.4 and 116.5 s. The frame is still above the 40 s aim: the deck's 0.5 ns step limit alone sets
about 8,500 of the time points, and the channel still has about 430 MOSFETs.
