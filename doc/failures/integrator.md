# Integrator and bias generator: failures met during design

## PMOS sources in triode with the first cascode bias

The first PMOS cascode diode in biasgen (2.5/1) put bias_pcascode at 0.58 V at tt. The
integrator's fixed PMOS sources then had 54 mV across them and sat in triode. The cause is the
PMOS threshold of the kit, about 1.05 V at tt (1.2 V at ss, -20 C), which leaves the cascode gate
near 0.3 V at tt and 0.1 V at ss_cold. We made the diode W/L = 1/2 um so that the sources keep about
0.15 V over Vdsat. Shown by a scratch operating point at tt (Vds of XM4 0.054 V before, 0.36 V after).

## Output common mode 20 mV low from the first replica

The first CMFB reference replica left the output common mode at 0.78 V at tt. Its tail copy sat
at 0.38 V of Vds against 0.21 V in the integrator, because the replica input device had its gate
on bias_ncascode (0.99 V) rather than at vcm. The replica devices were also narrower than the
integrator's, so their currents did not scale by exactly 8. We put the replica input device's gate
on vcm (a port appended to biasgen) and drew every integrator device that the replica copies as
fingers of the replica's own width. Shown by a scratch operating point at tt (output common mode
0.7795 V before, 0.8005 V after).

## Common-mode loop at 21 degrees with S1 open

The stb bench gave 21 degrees of common-mode margin in the light states (reset and integrate with
S1 open) at tt, with the differential loop at 73 degrees. The PMOS cascode gates move with the
output common mode through their gate-source capacitance, and bias_pcascode is fed by a 5 uA
diode, so the common-mode path had a pole near 10 MHz. A 2 pF MIM cap from bias_pcascode to vdd
inside the integrator moved it out of band. Shown by benches/stb.sp at tt (pm_cm_integrate_light
21.1 degrees before, 68.6 after). Bypassing bias_ncascode instead did not help.

## Stability bench stopped by its own DC paths at ff_hot

The stb bench's operating-point check stopped the run at ff_hot with the common mode 5.6 mV off
vcm in the reset state with g_cm2 high. Junction leakage of the CMFB switches at 85 C flowed
through the 1 GOhm bench paths across the sense caps and moved the CMFB node. We lowered those
paths to 100 MOhm, which is still open in band. Shown by benches/stb.sp at ff_hot (cm_err_mv 5.56
before, 1.92 after).

## Full-swing gain at ss_hot

The stb bench gave gain_low_db of 58.6 dB at ss_hot against 78.2 dB at mid swing (`signoff sim
sweep/ppgchannel_sweep.toml stb --corner ss_hot`, schematic). An operating point of the swing
state, with out_p at 0.52 V and out_n at 1.08 V, showed the PMOS cascode under the 1.08 V output
(XM9) 12 mV into triode (Vds 0.147 V, Vdsat 0.159 V), while the PMOS sources above it kept 196 mV
of margin. The cascode gate comes from a 1/2 um diode at 5 uA, 15 times the current density of
the cascode, so the sources' drain voltage grows with temperature faster than their own Vdsat
needs, and at 85 C and 1.62 V nothing is left for the cascode.

Widening that diode to 1.6 um moved 80 mV from the sources to the cascode, but gave only 70.2 dB.
With about 90 mV of margin the 1 um cascodes reach a gm/gds of only 45, and the folding node sees
26 uS, half of it from the input pair. The 0.54 V above the high output and the 0.52 V below the
low one hold two devices each, so we lowered their Vdsat: the PMOS sources are 244 and 100 um (L
= 2), the PMOS cascodes 120 um, the NMOS cascodes 40 um, and the sinks 75/3 um (225 um2, still
above the 150 um2 of the noise budget). The bias replicas keep their ratios, and both cascode
diodes were retuned (XM6 2.2/2 um, XM9 1.2/4 um) so that every device of both output stacks keeps
at least 120 mV of margin at ss_hot (margin_low_end_mv 133, margin_high_end_mv 120 in the stb
bench). Bias currents are unchanged.

| Figure (stb bench, schematic) | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain_low_db before | 78.8 | 77.0 | 76.7 | 58.6 | 81.0 |
| gain_low_db after | 82.2 | 81.5 | 81.0 | 76.8 | 83.5 |
| pm_dm_deg after | 70.3 | 69.1 | 71.7 | 70.0 | 71.0 |
| pm_cm_deg after | 66.6 | 65.4 | 67.2 | 66.3 | 67.1 |
| tail_margin_mv after | 149.5 | 111.4 | 188.5 | 156.1 | 142.8 |

The three channel corners come from `signoff sim signoff/ppgchannel.toml stb --corner X`, ss_hot
and ff_cold from `signoff sim sweep/ppgchannel_sweep.toml stb --corner X`. The swing states are
symmetric, so gain_high_db equals gain_low_db at every corner. The phase margins fell by 2 to 3
degrees with the larger devices on the folding node.

## Held noise above its 125 uV target

With the corrected estimate (doc/failures/noise.md) the landed integrator gave 114.97 uV at tt,
97.94 uV at ss_cold and 136.25 uV at ff_hot. The budget asks for at most 110 uV at tt and 125 uV at
every corner, with the integrate loop's unity-gain frequency at 4 MHz or more so that the output
has settled at the sampling instant. The OTA's sources and sinks added almost as much noise
current as its input pair: in a scratch operating point at ss_cold each fixed source ran at gm/Id
13.5 (1.07 mS), each CMFB source at 0.41 mS and each sink at gm/Id 17 (0.66 mS), against 1.87 mS in
each input device.

The fix has two parts. The fixed sources and the sinks now run at the same currents with about half
their gm (gm/Id near 7 for the sources and 9 for the sinks at tt in a scratch operating point),
which leaves the integrate loop's speed alone. A smaller 2.6 pF across the outputs then narrows
the reset loop's bandwidth as far as the 4 MHz rule allows at ss_hot, the slowest corner. The CMFB sources keep their landed size (see
"CMFB switches' gate stress" below).

| Attempt (noise bench, schematic blocks, extracted core) | tt | ss_cold | ff_hot | Outcome |
|---|---|---|---|---|
| 10.5 pF across the outputs (84a6a70) | 97.66 | 84.88 | 113.70 | integrate loop at 2.25 MHz at tt, model_agree missed (0.655 %) |
| 3.5 pF across the outputs | 105.93 | | | integrate loop under 4 MHz at ff_hot and ss_hot |
| all sources and sinks at half gm, 3.5 pF across | 99.89 | | 116.76 | integrate loop at 3.64 MHz at ss_hot |
| as above, 10.5 pF switched onto the outputs in reset in place of the 3.5 pF | 99.44 | | 116.62 | no gain, not kept |
| all sources and sinks at half gm, 2.6 pF across (b3493fa) | 101.12 | 87.32 | 118.50 | gate_stress missed at ss_cold (1.992 V) |
| CMFB sources back at their landed size (c6be812) | 101.82 | 87.93 | 119.30 | kept |

Every figure is held_est_uvrms in uV from `signoff sim signoff/ppgchannel.toml noise --corner C
--samples 0`. The first row is from the run of commit 84a6a70, the last two from the commits named,
and the others from scratch copies of the tree with the change named. Empty cells were not run.

The reset-phase load hung 10.5 pF on the outputs through two NMOS switches whose gate followed
g_rst through 50 kOhm and 0.2 pF, so that it stayed on until the reset switches were off. It cut
the reset term from 71.2 to 66.5 uV at tt, but the integrate loop, free of the load, had its wide
noise bandwidth back, and the OTA term rose from 49.4 to 55.0 uV. The fixed load lowers both
terms, because the OTA's noise is one source seen at release and at sample.

The final design, `signoff sim CONFIG noise --corner C --samples 0` on c6be812:

| Corner | held_est_uvrms | Corner | held_est_uvrms |
|---|---|---|---|
| tt | 101.82 | ff_hot_lv_rchi | 106.55 |
| ss_cold | 87.93 | ff_hot_lv_rclo | 118.80 |
| ff_hot | 119.30 | ff_cold_hv_rchi | 84.68 |
| ss_hot | 106.60 | ff_hot_hv_rchi | 106.86 |
| ff_cold | 95.26 | tt_cold_lv_rchi | 87.70 |
| ss_cold_hv_rchi | 87.90 | tt_cold_lv_rclo | 97.93 |
| ss_cold_lv_rclo | 98.07 | tt_hot_hv_rchi | 106.65 |
| ss_hot_lv_rclo | 118.94 | tt_hot_hv_rclo | 119.06 |

CONFIG is signoff/ppgchannel.toml for the first three, sweep/ppgchannel_sweep.toml for ss_hot and
ff_cold, and sweep/crossed.toml for the rest. Every corner meets 125 uV. The worst four are the hot
corners with low capacitance, at 118.8 to 119.3 uV, about 1 uV above the 118 uV that was aimed for.
The two measures of the charge gain a agree within 0.25 % at every corner.

The stb and gain benches on c6be812, against the landed design (schematic blocks, extracted core).
The landed figures are the README's, from the `make check` run of 9bbcd99, and at ss_hot those of
the table under "Full-swing gain at ss_hot" above.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| pm_dm_deg (stb), landed | 70.3 | 69.1 | 71.7 | 70.0 |
| pm_dm_deg (stb) | 75.7 | 74.9 | 76.4 | 75.7 |
| pm_cm_deg (stb), landed | 66.7 | 65.5 | 67.3 | 66.3 |
| pm_cm_deg (stb) | 74.5 | 73.2 | 75.1 | 74.2 |
| ugf_dm_integrate, MHz (stb) | 4.82 | 5.21 | 4.35 | 4.11 |
| tail_margin_mv (stb) | 149.2 | 111.2 | 187.9 | 156.0 |
| cm_err_mv (stb) | 0.16 | 0.95 | 1.40 | 0.86 |
| ota_gain_min_db (gain), landed | 83.0 | 82.2 | 82.2 | |
| ota_gain_min_db (gain) | 82.22 | 80.31 | 80.92 | |

The model bench at tt on c6be812 (`signoff sim signoff/ppgchannel.toml model --corner tt --samples 0`,
model and schematic blocks with the extracted core) gives agree_pct = 0.0941 %, against 0.0614 % for
the landed design and 0.655 % for the 10.5 pF load. The transistors' held span is 321.30 mV and the
model's 321.33 mV, so the loop has settled by the sampling instant, and what is left is a
near-constant 0.28 to 0.31 mV between the two at every level. The same run gives dr_db = 61.15 dB,
still short of the 62 dB stretch row (60.09 dB for the landed design with the corrected estimate).

The ramp bench on c6be812 (`signoff sim signoff/ppgchannel.toml ramp --corner C --samples 0`,
schematic blocks with the extracted core), against the README's landed figures:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| held_fs_mv, landed | 321.4 | 298.8 | 346.0 |
| held_fs_mv | 321.304 | 298.745 | 345.954 |
| inl_pct, landed | 0.0012 | 0.011 | 0.0018 |
| inl_pct | 0.0008 | 0.0023 | 0.0022 |
| settle_mv, landed | 0.0013 | 0.0001 | 0.024 |
| settle_mv | 0.0016 | 0.00013 | 0.0235 |
| gate_stress_v, landed | 1.799 | 1.873 | 1.961 |
| gate_stress_v | 1.799 | 1.880 | 1.964 |

## Integrate loop under 4 MHz at the hot corners

With 3.5 pF across the outputs the stb bench gave ugf_dm_integrate = 4.62 MHz at ss_cold, and
with the quieter sources and sinks as well 4.65 MHz at ss_cold, 3.85 MHz at ff_hot and 3.64 MHz at
ss_hot (scratch copies, schematic blocks, extracted core). The input pair sits
in weak inversion, where its gm falls with temperature, and ss_hot also has the high MIM corner.
The slowest corner is ss_hot, not ss_cold. At 2.6 pF the stb bench gives 4.82, 5.21, 4.35 and 4.11
MHz at tt, ss_cold, ff_hot and ss_hot (`signoff sim CONFIG stb --corner C --samples 0`, c6be812).
At 2.8 pF a scratch run gave 3.99 MHz at ss_hot.

## Replica currents off with narrow fingers

The first quieter sizes used 4 um source fingers and 3 um sink fingers, with the biasgen
references as single fingers. A scratch operating point at ss_cold put the output common mode 28
mV below vcm, and the fixed sources carried 71.5 uA instead of 80. The kit's model bins go by a
device's total width, so a 4 um finger alone and sixteen of them in one device fall in different
bins: at equal bias, W=64 nf=16 carried 4.4 % less than sixteen 4 um devices, and W=24 nf=8 (NMOS,
L=4) 14 % more than eight 3 um devices. At 8 um (PMOS) and 7 um (NMOS) the two agree within 0.4 %,
so the sources are sixteen 8/4 um fingers and the sinks eight 7/8 um fingers, and every reference
and replica in biasgen is one or two whole fingers.

## Cascode headroom moved with temperature and the resistor corner

With the sources' Vdsat near 0.21 V at ss_cold and 0.26 V at ss_hot, the plain diodes that set the
cascode gates could not serve both corners: sized for the sources at ss_cold, they left the PMOS
cascode 6 mV from triode at ss_hot in the swing state (scratch operating point, out_n at 1.08 V).
A resistor in series with a cascode-finger diode tracked temperature, but its own corner moved the
sinks to 38 mV of margin at ff_hot, where the stb bench gave 76.6 dB of full-swing gain.

Each cascode gate now sits one cascode-finger Vgs beyond a stack of source or sink devices in
triode (two PMOS of 8.75/4 um, four NMOS of 7/8 um). Their drop scales with the devices' own
overdrive, so the sources' and sinks' Vds follows their Vdsat. The stb bench gives at least 73 mV of
margin at both swing ends at tt, ss_cold, ff_hot and ss_hot (margin_low_end_mv and
margin_high_end_mv, c6be812).

## Gain deck's operating point on a latched solution

The first run of the model bench at tt stopped in its gain deck with the output common mode 283 mV
off vcm. At the two full-swing points the operating point had one output at -0.45 V and its summing
node at -0.73 V. There the reset switch conducts with its gate at 0 V, and the bench's ideal feedback
source holds the summing node below ground, so the state holds itself. Which solution ngspice
reaches after gmin stepping depends on small changes in the netlist: of eight widths of the PMOS
triode pair from 7.5 to 10 um, seven reached the latched state at one or more of tt, ss_cold,
ff_hot, ss_hot and ff_cold, and 8.75 um reached the circuit's own solution at all five (scratch runs of the gain deck's
operating point). The pair is 8.75 um, and the same check passed again at all five once the CMFB
sources were back at their landed size. The landed design reached the right solution at the three
corners that were tried. Because the outcome rests on the solver's path, a later change to the
integrator or biasgen can bring the latched state back, and the gain deck's log then shows swing_m2
near +1.9 V.

## CMFB switches' gate stress

With the CMFB sources as eight 8/4 um fingers, the ramp bench at ss_cold gave gate_stress_v =
1.99165 V against the 1.98 V limit (`signoff sim signoff/ppgchannel.toml ramp --corner ss_cold
--samples 0`, b3493fa, schematic blocks with the extracted core), on the Vgs of XM19 and XM23, the
CMFB switches on cmfb. The longer sources need about 0.12 V more gate drive for their 30 uA, so
cmfb and cmfb_ref sat lower under the boosted CMFB phases (landed figure 1.873 V at ss_cold). The
CMFB sources and their replica XM17 went back to the landed 100/2 and 12.5/2 um, which put 0.8 uV
back on the estimate at ff_hot (118.50 to 119.30 uV).The same run on c6be812 gives 1.880 V, still on XM23, with a held full
scale of 298.745 mV, an INL of 0.0023 % and a settling error of 0.00013 mV.

## Full-swing gain at ss_hot after the noise change

The stb bench at ss_hot gives gain_low_db = 71.9 dB, where the landed design gave 76.8 dB
(`signoff sim sweep/ppgchannel_sweep.toml stb --corner ss_hot --samples 0`, c6be812). The quieter
sources and sinks have lower output resistance for their higher Vdsat, and the 0.54 V at each swing
end leaves about 75 mV of margin per device at ss_hot. No row judges the gain at ss_hot. At the
three corners of the ota_gain row the gain bench gives 82.22, 80.31 and 80.92 dB (landed 83.0,
82.2 and 82.2 dB). The next section restores it.

## Full-swing gain restored at 85 C and 1.62 V

After the noise change the OTA kept 71.9 dB at the ends of the swing at ss_hot and 71.3 to 71.9 dB
at the three 1.62 V, 85 C crossings, against the budget's 75 dB. A scratch operating point of the
gain deck's -0.56 V point at ss_hot (abeaa4d, schematic) shows where it went. Under the 1.08 V
output the PMOS cascode kept 74 mV over Vdsat and reached a gm/gds of only 43, and the folding node
below it saw 23 uS: 12.0 uS from the input pair, 9.3 uS from the fixed source (91 mV over a Vdsat
of 0.258 V) and 1.8 uS from the CMFB source. Above the 0.52 V output the NMOS cascode kept 80 mV
and a gm/gds of 37 over a sink of 4.5 uS. The pair's share cannot move without moving C_sum and the
noise, so the gain has to come from the cascodes' gm/gds and from the sources' Vdsat.

We changed four things:
- The cascodes are longer at about the same current density, PMOS 210/1.75 um (eight 26.25 um
  fingers) and NMOS 80/2 um. At equal margin their gm/gds is about twice as high. The PMOS
  cascode's length is bounded by the folding node's pole, which sets pm_dm in the reset states.
- The fixed PMOS sources are sixteen 8/3 um fingers, gm/Id near 8 at tt instead of 7. Their Vdsat
  at ss_hot falls from 0.258 to 0.229 V, and the cascode above them gets the 30 mV.
- In biasgen the PMOS triode stack is made of source fingers (8/3 um) and the NMOS stack of
  7.9/8 um devices, so the cascodes take more of each 0.54 V than before. Every reference, replica
  and bias-branch cascode follows its integrator device's new finger. The sinks are unchanged.
- The PMOS cascode diode branch runs at 10 uA (two diode fingers, two stack fingers in parallel,
  XM5 twice as wide), so its bias is unchanged and it settles twice as fast (next section).

The cost is 2 to 3 uV of held noise, because the sources are noisier and the larger cascodes hang
more capacitance on the folding and sink nodes, 7 to 10 degrees of phase margin, and 5 uA more in
biasgen. The integrate loop keeps 4.04 MHz at ss_hot (4.11 MHz before), just above the 4 MHz that
settling needs. bias_ncascode sits lower, which takes 0.6 % off the DAC unit current at each corner
(dac_unit_na of scratch copies of the gain deck, 11.62 to 11.55 nA at tt), and the trim range
shrinks by as much.

Attempts, on scratch copies of the tree with the sizes named (schematic blocks, extracted core).
"Gain deck" is a copy of benches/model/gain.cir at ss_hot with its -0.56 V point alone and a nodeset
on the outputs, "stb" a copy of benches/stb.sp at ff_hot_lv_rchi with the reset_open and swing_low
states alone, "pm_dm" the whole stb deck at tt, and "noise" `signoff sim signoff/ppgchannel.toml
noise --corner ff_hot --samples 0`. Stacks are the PMOS and NMOS triode stack widths, 8.75 and 7 um
as landed. Empty cells were not run.

| Attempt | Gain deck, ss_hot (dB) | stb gain_low_db (dB) | pm_dm (deg) | noise (uV) | Outcome |
|---|---|---|---|---|---|
| PMOS cascode 240/1 um alone | 70.87 | | | | margin moved to the source, not kept |
| cascodes 240/2 and 80/2 um | 75.51 | | | | too little |
| cascodes 480/3 and 160/3 um, stacks 10 and 8 um | 78.80 | | 41.6 | | folding-node pole, not kept |
| sources 8/3 um, cascodes 240/2 and 80/2 um, stacks 8 and 8 um | 77.53 | | 63.7 | | pm_dm too close to 60 deg |
| sources 8/3 um, cascodes 180/1.5 and 80/2 um, stacks 8 and 8 um | 76.53 | 75.72 | 70.4 | 121.37 | 0.7 dB over the budget at the crossing |
| the same with sinks of 7/6 um fingers and a 7/6 um NMOS stack | | 75.90 | | | 0.2 dB, not worth the sinks' noise |
| sources 8/3 um, cascodes 210/1.75 and 40/1 um, stacks 8 and 7 um | | 76.03 | | 121.98 | |
| sources 8/3 um, cascodes 210/1.75 and 120/3 um, stacks 8 and 8 um | | 76.64 | | 123.24 | 1.8 uV under 125 uV |
| sources 10/3.5 um, cascodes 210/1.75 and 120/3 um, stacks 9 and 8 um | | 76.98 | 66.7 | 123.57 | 1.4 uV under 125 uV |
| sources 8/3 um, cascodes 210/1.75 and 80/2 um, stacks 8 and 8 um | | | | 122.33 | kept, with the two changes below |

The last row's noise is from a run of these sizes with a 7.9 um NMOS stack and the 5 uA branch. With
the cascodes lengthened, the PMOS side under the high output limits the gain: a sink or NMOS
cascode change buys at most a few tenths of a dB.

The gain deck's operating point ("Gain deck's operating point on a latched solution" above) fell
into the latched state again with the new sizes. We ran a copy of the bench's own deck and netlist,
as `signoff sim signoff/ppgchannel.toml gain` composes them, at tt, ss_cold, ff_hot, ss_hot and
ff_cold for pairs of stack widths near 8 um. With the 5 uA diode branch, 23 of 25 pairs latched at
one corner or more, and 8/7.85 um and 8.2/8.2 um reached the circuit's own solution at all five.
With the 10 uA branch, 8/7.85 um latched at ff_hot, three more pairs latched, and 8/7.9 um passed at
all five, so the NMOS stack is 7.9 um rather than a sink finger.

### Start-up with the larger cascodes

The start-up bench at ss_cold on 972e79f (the sizes above with a 5 uA diode branch and a 7.85 um
NMOS stack) gave gate_stress_v = 2.003 V against the 1.98 V limit, where abeaa4d gives 1.944 V
(`signoff sim signoff/ppgchannel.toml startup --corner ss_cold --samples 0`, schematic blocks,
extracted core). The device is the CMFB refresh switch XM21, 2.17 us after power-up, with its gate
low and its drain (refresh_ctl_n) at 2.0 V. A scratch copy of the deck cut to 3.5 us shows the
cause. The PMOS cascode gates now carry about three times the capacitance and rise with the supply
ramp, so bias_pcascode came down from 0.87 V only at 5 uA. Until it did,
the NMOS cascode diode branch, fed through a PMOS cascode on the same gate, stayed off, and the sinks
with it. The sources then pulled both outputs to 1.56 V (0.99 V on abeaa4d), and each refresh kicked
refresh_ctl by the outputs' distance from vcm. The shorter sources alone took the outputs to 1.22 V
and the longer PMOS cascode alone to 1.49 V.

Doubling the diode branch's current, with the diode and the stack doubled so that the bias stays
where it was, brings the outputs' peak back to 1.07 V at ss_cold, and the scratch deck's largest
stress on XM21 over 3.5 us to 1.843, 1.799 and 1.708 V at ss_cold, tt and ff_hot (1.850, 1.803 and
1.708 V for abeaa4d). A PMOS cascode of 180/1.5 um with the 5 uA branch gave 1.863 V at ss_cold but
still took the outputs to 1.54 V, so it was not kept.

### Figures

Before is abeaa4d and after 69afe8b (the commit after it changes comments only), schematic blocks
with the extracted sampler core, from `signoff sim CONFIG BENCH --corner C --samples 0`. CONFIG is
signoff/ppgchannel.toml for tt, ss_cold and ff_hot, sweep/ppgchannel_sweep.toml for ss_hot and
sweep/crossed.toml for the crossings. Before figures marked (README) are the README's on abeaa4d,
the others were run here. Empty cells were not run.

| Bench, figure | Corner | Before | After |
|---|---|---|---|
| stb, gain_low_db (dB) | ss_hot | 71.93 | 76.56 |
| stb, gain_low_db (dB) | ss_hot_lv_rclo | 71.94 | 76.57 |
| stb, gain_low_db (dB) | ff_hot_lv_rclo | 71.28 | 76.28 |
| stb, gain_low_db (dB) | ff_hot_lv_rchi | 71.28 | 76.27 |
| stb, gain_mid_db (dB) | ss_hot | 80.62 | 83.28 |
| stb, margin_low_end_mv | ss_hot | 80.5 | 84.1 |
| stb, margin_high_end_mv | ss_hot | 74.1 | 69.9 |
| stb, ugf_dm_integrate (MHz) | ss_hot | 4.11 | 4.04 |
| stb, tail_margin_mv | ss_hot | 156.0 | 156.4 |
| model, ota_gain_min_db (dB) | ss_hot | 72.3 (doc/noise.md) | 77.11 |
| gain, ota_gain_min_db (dB) | tt / ss_cold / ff_hot | 82.2 / 80.3 / 80.9 (README) | 84.62 / 82.91 / 83.01 |
| stb, pm_dm_deg | tt / ss_cold / ff_hot | 75.7 / 74.9 / 76.4 (README) | 67.50 / 66.88 / 68.40 |
| stb, pm_cm_deg | tt / ss_cold / ff_hot | 74.5 / 73.2 / 75.1 (README) | 65.06 / 63.92 / 65.74 |
| stb, pm_dm_deg and pm_cm_deg | ss_hot | 75.69 and 74.16 | 68.25 and 64.52 |
| stb, pm_dm_deg and pm_cm_deg | the three crossings above | 74.8 to 76.8 and 73.6 to 74.6 | 66.8 to 69.3 and 64.5 to 65.1 |
| stb, gain_low_db (dB) | the other eight crossings | | 81.67 to 85.31 |
| stb, pm_dm_deg and pm_cm_deg | the other eight crossings | | 65.4 to 69.8 and 64.2 to 65.7 |
| noise, held_est_uvrms (uV) | ss_hot | | 108.63 |
| noise, held_est_uvrms (uV) | tt / ss_cold / ff_hot | 101.8 / 87.9 (README) / 119.30 | 104.13 / 89.69 / 122.34 |
| noise, held_est_uvrms (uV) | tt_hot_hv_rclo / ss_hot_lv_rclo / ff_hot_lv_rclo | 119.06 / 118.94 / 118.80 | 122.08 / 121.93 / 122.04 |
| noise, held_est_uvrms (uV) | ff_hot_hv_rchi / tt_hot_hv_rchi | | 108.91 / 108.69 |
| ramp, held_fs_mv | tt | 321.2 (README) | 321.276 |
| ramp, inl_pct | tt | 0.002 (README) | 0.0103 |
| ramp, settle_mv | tt | 0.001 (README) | 0.00123 |
| ramp, gate_stress_v | tt | 1.864 (README) | 1.863 |
| startup, cm_err_mv | ss_cold | 2.31 (README) | 2.16 |
| startup, gate_stress_v | ss_cold | 1.944 | 1.944 |
| startup, cm_err_mv | ff_hot | 0.72 (README) | 1.12 |
| startup, gate_stress_v | ff_hot | 1.941 (README) | 1.937 |
| startup, cm_err_mv | tt | 0.55 (README) | 0.051 |
| startup, gate_stress_v | tt | 1.855 (README) | 1.852 |
| gain with the NMOS cascode fault, ota_gain_min_db (dB) | tt / ss_cold / ff_hot | 73.7 at tt (README) | 75.46 / 73.96 / 74.20 |

The ramp's INL comes from one level: 0.75 pC sits 35 uV under the line, while every other level is
within 5 uV of a run of 972e79f that gave 0.0013 %. It is the kind of one-frame outlier that the
design review's R8 records, whose cause was not pinned down, and it is a tenth of the 0.1 % row.
The planted fault (tests/faults/nmos_cascode_short_length.patch, the NMOS cascodes at 0.15 um)
still fails ota_gain, at ss_cold and ff_hot. At tt it now keeps 75.5 dB, because the longer PMOS
cascodes raise the output resistance that the short NMOS cascodes leave.

What was not run on 69afe8b: the ramp at ss_cold and ff_hot, the noise bench at the other
crossings, the ramp, trim and start-up benches at ss_hot and ff_cold, the trim bench anywhere, the
power bench, the model bench at tt and ff_cold, and the fast bench. The trim range shrinks with the DAC unit current (0.6 %), and biasgen draws
5 uA more, neither of which was measured on the channel.

## Attempts on the 10.5 pF load

The two notes below are attempts made on the first round's 10.5 pF load, before it was dropped for
model_agree; figures from `signoff sim signoff/ppgchannel.toml noise --corner C --samples 0` on
scratch copies of 84a6a70 with the change named.

### Charge gain up with a stronger input pair

To lower the OTA's noise factor we moved current from the sinks to the pair: the tail as 20
fingers (about 89 uA a side) and the sinks at 20 uA, with the replica scaled. The charge gain a
rose from 2.874 to 3.039 at tt, because the pair's gate capacitance grows as it leaves weak
inversion, and most of the gain in noise went with it: 95.56, 83.37 and 110.73 uV at tt, ss_cold
and ff_hot with 10.5 pF across the outputs, against 97.66, 84.88 and 113.70. The output common
mode also sat 4.38 mV from vcm at ss_cold (next note). Not kept.

### Output common mode 4.8 mV off vcm with half-current sinks

With the pair as it was, the fixed PMOS sources at 62 uA (184.5 um) and the sinks at 20 uA as four
fingers of 9.375 um, the replica sink in biasgen had to be 4.6875 um, half a finger. The noise
bench's operating point put the output common mode 3.14, 4.79 and 0.94 mV from vcm at tt, ss_cold
and ff_hot, against 0.12, 1.17 and 1.51 mV before, close to the 5 mV at which the noise and stb
benches stop. The half-width replica falls in another bin of the kit's model, so it no longer
copies the sinks. With the sinks as eight fingers of 4.6875 um, and the sink reference as two such
fingers, the error came back to 0.13, 1.12 and 1.50 mV.

That version gave 95.48, 83.28 and 110.68 uV, 2 to 3 uV below the load alone. It halves the current
that pulls an output down, and with 10.5 pF across the outputs a hand estimate has the reset at
1 MS/s slewing for about 280 of its 340 ns after a full-scale frame, so it was not kept.
