# Corner sweep

CI judges the channel at tt, ss_cold and ff_hot (signoff/ppgchannel.toml). The corner sweep adds
the two remaining combinations of process, supply and temperature, and runs the 1 MS/s stretch bench
at the corners that CI leaves out. It is a configuration of its own, sweep/ppgchannel_sweep.toml,
outside signoff/, so CI never runs it. Its benches are the decks and commands of
signoff/ppgchannel.toml, except that the ramp and fast decks measure 17 charge levels instead of 9.
Its rows only report figures, so each figure below is held against the specification's limit here.
Like signoff/ppgchannel.toml, the sweep simulates the drawn sampler core's capacitance-only
extraction and the schematics of the other blocks.

| Corner | Process | vdd (V) | Temperature (C) | res and cap | Benches |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 85 | high | ramp, fast, stb, noise, startup, trim, model |
| ff_cold | ff | 1.98 | -20 | low | ramp, fast, stb, noise, startup, trim, model |
| ss_cold | ss | 1.62 | -20 | high | fast, model |
| ff_hot | ff | 1.98 | 85 | low | fast, model |
| ss_cold_iref8 | ss | 1.62 | -20 | high | trim, with iref at 8 uA |
| ss_cold_iref12 | ss | 1.62 | -20 | high | trim, noise, startup, with iref at 12 uA |
| ff_hot_iref8 | ff | 1.98 | 85 | low | trim, with iref at 8 uA |
| ff_hot_iref12 | ff | 1.98 | 85 | low | trim, noise, startup, with iref at 12 uA |

## Noise and stability after the noise change

The noise figures further down (the sweep's noise row and the crossed corners' sweep_noise row)
come from the landed integrator and the estimate that carried the reset term with a gain of one.
With the corrected estimate (doc/noise.md) and the integrator of the noise change, `signoff sim
CONFIG noise --corner C --samples 0` on commit c6be812 (the same circuits as 3952115) gives, in uV
held, with the extracted sampler core and the other blocks as schematics:

| Corner | Noise | Corner | Noise | Corner | Noise |
|---|---|---|---|---|---|
| tt | 101.8 | ss_cold_hv_rchi | 87.9 | ff_hot_hv_rchi | 106.9 |
| ss_cold | 87.9 | ss_cold_lv_rclo | 98.1 | tt_cold_lv_rchi | 87.7 |
| ff_hot | 119.3 | ss_hot_lv_rclo | 118.9 | tt_cold_lv_rclo | 97.9 |
| ss_hot | 106.6 | ff_hot_lv_rchi | 106.6 | tt_hot_hv_rchi | 106.7 |
| ff_cold | 95.3 | ff_hot_lv_rclo | 118.8 | tt_hot_hv_rclo | 119.1 |
| | | ff_cold_hv_rchi | 84.7 | | |

CONFIG is signoff/ppgchannel.toml for tt, ss_cold and ff_hot, sweep/ppgchannel_sweep.toml for
ss_hot and ff_cold, and sweep/crossed.toml for the rest. The stb bench on the same commit gives
75.7 and 74.2 deg of differential and common-mode margin at ss_hot, and 71.9 dB of loop gain at the
ends of the swing there, below the budget's 75 dB (76.8 dB before the change). No row judges the
gain at ss_hot, and signoff/pending records it. Ramp, trim and start-up were not rerun at ss_hot,
ff_cold or the crossed corners after the change.

## Running it

    make corners JOBS=4

Each bench runs at one corner on one core, with `signoff sim sweep/ppgchannel_sweep.toml BENCH
--corner CORNER --samples 0`, and JOBS runs go at once (2 by default). Every run writes its own
folder, build/corners/BENCH.CORNER, with signoff's spec/table.md and spec/values.csv. Its log and a
record of its exit status and CPU time go to build/corners/logs. A run that fails is recorded and
the others go on. The last step, sweep/corners.py, gathers every run's figures into
build/corners/table.md and fails if any run failed or left no figures. CORNER_RUNS picks a subset,
for example `make corners CORNER_RUNS="stb.ss_hot stb.ff_cold"`.

The model bench joined the sweep after the run recorded below, at all four corners, because
`signoff run` runs it at tt alone, and the eight runs at the iref corners (Production trim records,
below) came after it, so the sweep is now 26 runs. The 14 runs before both took 10,170 s of CPU and 34 minutes of wall time with JOBS=7 on an
8-core machine (the per-run table below).

## Figures

Every figure below comes from one run of `make corners JOBS=7` on the circuits of this tree, with
the drawn sampler core extracted (capacitance only) and the other blocks as schematics. The
specification's limits are given for comparison; the sweep judges nothing.

| Figure (bench) | Specification's limit | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Held full scale (ramp, 17 levels) | 283.3 to 383.3 mV | 298.7 mV | 346.1 mV | | |
| Held INL (ramp) | 0.1 % | 0.0054 % | 0.0007 % | | |
| Held error 200 ns after the hold edge (ramp) | 0.5 mV | 0.0053 mV | 0.017 mV | | |
| Output common mode in the first measured frame (ramp) | none | 804.3 mV | 798.2 mV | | |
| Largest gate-source or gate-drain voltage (ramp) | 1.98 V (the project's row) | 1.637 V | 1.979 V | | |
| Held INL at 1 MS/s, 0.5 us and 2 uA (fast, stretch, 17 levels) | 0.1 % | 0.0031 % | 0.0009 % | 0.041 % | 0.0014 % |
| Held full scale at 1 MS/s (fast) | none | 298.4 mV | 346.0 mV | 299.0 mV | 345.8 mV |
| Differential phase margin, worst state (stb) | 55 deg | 70.1 deg | 71.0 deg | | |
| Common-mode phase margin, worst state (stb) | 55 deg | 66.4 deg | 67.1 deg | | |
| Loop gain at mid swing (stb) | none (75 dB in the budget) | 81.4 dB | 84.4 dB | | |
| Loop gain at the ends of the swing, 0.52 and 1.08 V (stb) | none (75 dB in the budget) | 76.8 dB | 83.5 dB | | |
| Tail saturation margin (stb) | none | 156 mV | 143 mV | | |
| Noise estimate (noise) | 150 uV | 94.2 uV | 79.8 uV | | |
| Output common-mode error 20 us after power-up (startup) | 10 mV | 2.19 mV | 1.61 mV | | |
| Held offset before trim (trim) | none | 7.14 mV | 8.42 mV | | |
| Held offset after trim (trim) | 3 mV | 0.55 mV | 0.28 mV | | |
| Trim range (trim) | 60 mV | 75.8 mV | 102.4 mV | | |

Every figure meets the specification's limit where it has one. Empty cells are benches that the
sweep does not run at that corner.

| Run | CPU (s) | Run | CPU (s) |
|---|---|---|---|
| ramp.ss_hot | 1,301 | ramp.ff_cold | 1,490 |
| fast.ss_hot | 1,064 | fast.ff_cold | 1,311 |
| stb.ss_hot | 29 | stb.ff_cold | 41 |
| noise.ss_hot | 10 | noise.ff_cold | 11 |
| startup.ss_hot | 648 | startup.ff_cold | 836 |
| trim.ss_hot | 599 | trim.ff_cold | 682 |
| fast.ss_cold | 1,059 | fast.ff_hot | 1,093 |

## After the drivers' redesign

`make corners JOBS=4 CORNER_RUNS="ramp.ss_hot ramp.ff_cold startup.ss_hot startup.ff_cold"` on
fd42cf7 (regulated drivers, vcm decoupling, KLU; schematic blocks, extracted sampler core) gives:

| Figure (bench) | Specification's limit | ss_hot | ff_cold |
|---|---|---|---|
| Held full scale (ramp, 17 levels) | 283.3 to 383.3 mV | 298.6 mV | 346.1 mV |
| Held INL (ramp) | 0.1 % | 0.006 % | 0.014 % |
| Held error 200 ns after the hold edge (ramp) | 0.5 mV | 0.002 mV | under 0.001 mV |
| Largest gate-source or gate-drain voltage (ramp) | 1.98 V (the project's row), 1.94 V over the sweep | 1.877 V | 1.950 V |
| Output common-mode error 20 us after power-up (startup) | 10 mV | 2.37 mV | 1.25 mV |
| Largest gate-source or gate-drain voltage from power-up (startup) | 1.98 V, 1.94 V over the sweep | 1.873 V | 1.953 V |
| CPU of the run, user and system (s) | | 980 and 453 | 1,025 and 496 |

Every row of the specification is met. At ff_cold the gate stress passes the plan's 1.94 V: in the
ramp on Mpass of the S1 bootstrap (gate to source), from power-up on XM14 of the bias generator
(gate to drain, 1.953 V) with the bootstrap's Mpass at 1.949 V. Both stand in signoff/pending. The
ramp printed 54 and 56 s of CPU a frame there. The fast, stb, noise, trim and model benches were
not rerun at these corners after the changes.

## Notes

- The loop gain at the ends of the swing at ss_hot is 76.8 dB. Before the integrator's output
  stacks were widened it was 58.6 dB (`signoff sim sweep/ppgchannel_sweep.toml stb --corner
  ss_hot` on the earlier circuits), because the PMOS cascode under the 1.08 V output left
  saturation (doc/failures/integrator.md). The held INL at ss_hot fell from 0.015 % to 0.0054 %
  with it.
- The largest gate voltage at ff_cold is 1.979 V, on the gate-source of the charge PMOS in the
  S2F booster, 1 mV inside the project's 1.98 V row. With the sampler's schematic it was 1.926 V,
  on another device (doc/switches.md). The cause of the 53 mV rise was not looked into. ff_cold is
  not a CI corner, so nothing gates on this figure.
- The fast bench at ss_cold has the largest INL at 1 MS/s, 0.041 %, because the 0.5 us pulse of
  2 uA asks the most of the OTA there. It is a stretch row.
- Start-up at ff_cold printed 1.61 mV this time. An earlier run on the landed circuits printed
  0.028 mV, which signoff refused as lacking a unit prefix; the startup bench now lists cm_err_mv in
  as_printed in both configurations.
- The model bench ran at ss_hot and ff_cold after the recorded sweep (`python3 sweep/corners.py run
  model.ss_hot` and `model.ff_cold`, 129 s and 155 s of CPU). The OTA's smallest DC gain over the
  swing is 77.3 dB at ss_hot and 84.4 dB at ff_cold, against the budget's 75 dB, so ss_hot keeps
  2.3 dB. The model's dynamic range with the estimated noise is 61.2 and 63.9 dB (the stretch row's
  62 dB is judged at tt alone). These figures come from the model with parameters from the
  schematic blocks and the extracted sampler core.

## Production trim records

On a chip iref comes from a reference that spreads by about 20 %, and the trim DAC's units are
mirrored from it, so the trim range moves with the reference. A production trim is also taken once,
at 27 C, and the code then stays while the temperature moves. Two records cover these cases,
`make corners` at four iref corners and `make trim27`. Each figure below names the run that made
it, and every run simulates the drawn sampler core extracted (capacitance only) and the other
blocks as schematics. signoff's status lines and the tables of
sweep/corners.py say "schematic" for these runs, as for the crossed corners above.

### Reference spread

The trim, noise and start-up decks take iref as a parameter, 10 uA unless a corner's params set it
(benches/trim.cir and benches/noise/channel.inc through the default in ppgchannel/benchdeck.py,
benches/startup.sp in the deck itself). The corner sweep has four corners with iref 20 % low and
high at ss_cold and ff_hot, where the range is smallest and largest. `make corners` runs the trim
bench at all four and the noise and start-up benches at the two with 12 uA (IREF_RUNS in the
Makefile), because a higher reference raises every bias current.

The first run, on 8dc939c with 100 reference units in the DAC, missed the range at ss_cold_iref8
by 1.70 mV. Each row is `python3 sweep/corners.py run trim.CORNER` (`signoff sim
sweep/ppgchannel_sweep.toml trim --corner CORNER --samples 0 -j 1`):

| Corner | Offset before (mV) | Code | Offset after (mV) | Range (mV) |
|---|---|---|---|---|
| ss_cold_iref8 | 7.108 | 6 | 0.464 | 58.30 (missed, 60) |
| ff_hot_iref8 | 8.231 | 5 | 0.196 | 84.49 |
| ff_hot_iref12 | 8.310 | 3 | 0.652 | 127.99 |

The range scaled with iref within 0.6 %: the `.ci/run` of 82d7733 that the README records gives
73.2 mV at ss_cold and 106.2 mV at ff_hot with 10 uA. The DAC's reference now has 92 units of the
unit's geometry instead of 100, so a unit carries 12.6 nA instead of 11.6 nA
(doc/failures/trimdac.md). The bias generator's ib_dac branch was not changed. The trimdac block
bench (`signoff sim benches/blocks/blocks.toml trimdac_block --corner C --samples 0`) gives:

| Figure (trimdac block bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Range over the corner's 4 pF, 100 units (228c382) | 89.78 mV | 79.91 mV | 101.58 mV |
| Range, 92 units (e4676e7) | 97.58 mV | 86.86 mV | 110.40 mV |
| Unit current, 100 and 92 units | 11.60 and 12.61 nA | 11.56 and 12.57 nA | 11.63 and 12.64 nA |
| Current of the 31 units, 100 and 92 units | 359.6 and 390.9 nA | 358.4 and 389.6 nA | 360.4 and 391.7 nA |

The 31 units stay inside the 0.4 uA that the power budget gives the DAC at typical. With 92 units,
`make corners JOBS=2 CORNER_RUNS="..."` with the eight runs of IREF_RUNS, on e4676e7, gives the
figures below. The 10 uA rows are `signoff sim signoff/ppgchannel.toml trim --corner C --samples 0`
on e4676e7 for ss_cold and ff_hot, and the search at tt of `make trim27` (next section), which runs
the same bench command at the same corner.

| Corner | iref (uA) | Offset before (mV) | Code | Offset after (mV) | Range (mV) |
|---|---|---|---|---|---|
| tt | 10 | 7.687 | 4 | 0.427 | 97.41 |
| ss_cold | 10 | 7.141 | 4 | 0.259 | 79.52 |
| ff_hot | 10 | 8.277 | 4 | 0.937 | 115.43 |
| ss_cold_iref8 | 8 | 7.107 | 5 | 0.249 | 63.37 |
| ss_cold_iref12 | 12 | 7.164 | 3 | 0.943 | 95.78 |
| ff_hot_iref8 | 8 | 8.231 | 4 | 0.898 | 91.82 |
| ff_hot_iref12 | 12 | 8.310 | 3 | 0.014 | 139.11 |

`signoff sim signoff/ppgchannel.toml trim --corner tt --samples 12 -j 3` on 1fae1ce (the circuits
of e4676e7) repeats the tt row exactly and gives a trimmed offset of 0.050 to 0.988 mV over the 12
mismatch seeds (7.36 to 8.07 mV before trim), against 0.85 mV at worst with 100 reference units in
the README's `.ci/run` of 82d7733. It took 5,405 s of user CPU and 34 minutes on three cores.

Every range now keeps the specification's 60 mV and every trimmed offset is within 3 mV. At
ss_cold the range reaches 60 mV at about 7.6 uA, 24 % low. A step of the DAC moves the held offset
by 2.0 mV at tt (codes 3 and 4 of the search) and by 2.8 mV at ff_hot_iref12 (codes 2 and 3), so a
search can leave about 1.4 mV there.

The same make run gives at 12 uA:

| Figure | Limit | ss_cold_iref12 | ff_hot_iref12 |
|---|---|---|---|
| Noise estimate (noise) | 150 uV (125 uV in the budget) | 87.97 uV | 118.95 uV |
| DAC term of the noise estimate | | 17.73 uV | 21.63 uV |
| Output common-mode error 20 us after power-up (startup) | 10 mV | 1.76 mV | 1.00 mV |
| Largest gate-source or gate-drain voltage from power-up (startup) | 1.98 V (the project's row) | 1.958 V | 1.998 V (missed) |

On 8dc939c, before the DAC change, the noise estimate was 87.73 and 118.70 uV at these corners. With
10 uA, `signoff sim signoff/ppgchannel.toml noise --corner C --samples 0` on b2686ba (the circuits
of e4676e7) gives 102.0, 88.1 and 119.5 uV at tt, ss_cold and ff_hot, against 101.8, 87.9 and
119.3 uV with 100 reference units (the noise table near the top of this file).

The gate stress from power-up misses the project's 1.98 V row at ff_hot_iref12 by 17.6 mV. It is
1.998 V on XM9 of the bias generator (the NMOS cascode diode, gate to source) and XM40 below it (gate
to drain), 1.37 us into the run, just after the supply ramp ends. The node between them,
ncas_bottom, rises to 2.86 V for about 30 ns, above the 1.98 V supply, while bias_ncascode is at
0.86 V. Scratch copies of the start-up deck at ff_hot_iref12, cut at 2.5 us and run with ngspice
directly in /tmp, show:

| Scratch run | Peak of ncas_bottom | Largest XM9 gate-source |
|---|---|---|
| 12 uA, the bench's options | 2.857 V at 1.366 us | 1.998 V |
| 12 uA, reltol=1e-4 | 2.883 V at 1.367 us | 2.023 V |
| 12 uA, time step at most 0.1 ns | 2.817 V at 1.366 us | 1.958 V |
| 10 uA, the bench's options | 2.769 V at 1.496 us | 1.937 V |

The excursion is there at 10 uA too, 43 mV inside the row, and 12 uA moves it earlier and higher.
Its size moves by 65 mV with the tolerances. Two more scratch runs printed the devices on the node.
No drain or junction current flows into ncas_bottom while it rises (XM9 is off and XM40 drains it),
and no other device joins the node. Instead the model's drain charge of XM40 falls by 20 fC while
the node rises from 0.56 to 2.85 V, about -9 fF of drain capacitance against a few fF of junction,
so the node runs away until XM40's current pulls it back. We read it as an effect of the model's
charge on a node that nothing holds while the bias comes up, not as a level that the circuit would
reach, but the figure is what the row judges. The branch is the NMOS cascode bias, not the DAC's,
so no circuit was changed for it, and the miss stays open. A capacitor on ncas_bottom or a current
through XM9 and XM40 from the start of the supply ramp are the places to start. At ss_cold_iref12 the largest figure is 1.958 V on the CMFB refresh switches XM17 and XM21 at
19.5 us, against 1.944 V at 10 uA in the `.ci/run` of 82d7733.

#### On the final circuits

The OTA's cascode change moved the bias generator too: its PMOS cascode branch now runs at 10 uA
and its NMOS triode stack is 7.9/8 um (doc/failures/integrator.md). `make corners JOBS=5` with the
trim runs at the four iref corners and the noise and start-up runs at the two 12 uA corners, on
176b918 (those circuits, and the DAC reference as four copies of m=23), gives:

| Corner | iref (uA) | Offset before (mV) | Code | Offset after (mV) | Range (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| ss_cold_iref8 | 8 | 7.106 | 5 | 0.290 | 62.97 | 461 |
| ss_cold_iref12 | 12 | 7.164 | 3 | 0.979 | 95.21 | 468 |
| ff_hot_iref8 | 8 | 8.228 | 5 | 0.881 | 91.31 | 476 |
| ff_hot_iref12 | 12 | 8.308 | 3 | 0.031 | 138.33 | 474 |

| Figure | Limit | ss_cold_iref12 | ff_hot_iref12 |
|---|---|---|---|
| Noise estimate (noise) | 150 uV (125 uV in the budget) | 89.79 uV | 122.08 uV |
| DAC term of the noise estimate | | 17.61 uV | 21.53 uV |
| Output common-mode error 20 us after power-up (startup) | 10 mV | 1.99 mV | 1.23 mV |
| Largest gate-source or gate-drain voltage from power-up (startup) | 1.98 V (the project's row) | 1.957 V | 1.919 V |

Every row is met at the four iref corners. The ff_hot_iref12 start-up no longer shows the
excursion on ncas_bottom: XM9 of the bias generator sees at most 1.264 V from gate to source and
XM40 1.774 V, both 1.2 to 1.3 us into the run, and the largest figure is the s1 receiver of the
drivers (1.919 V). The excursion went with the bias generator's change for the OTA (the PMOS
cascode branch at twice its current and the triode stack at 7.9/8 um); the two were not run apart.
At ss_cold_iref12 the 1.957 V is on the
CMFB refresh switches XM17 and XM21, within the row and above the plan's 1.94 V aim, as at 10 uA
(gate_stress_aim_cmfb in signoff/pending).

### Trim taken at 27 C

`make trim27` runs the production search once at tt with sweep/trim27.toml, whose trim bench is
that of signoff/ppgchannel.toml. Each trim_kept run then reads the code from the search's own output
(build/trim27/trim.tt/spec/trim/tt/command.log, with header.spice beside it to show that it ran at
27 C), warms up for one frame, measures one frame at code 0 and holds the code for two more frames.
The figure is the larger held offset of the two. A missing, garbled or repeated code, or a search at
another temperature, stops the run. The search is rerun every time, so a held code is never older
than the circuits.

`make trim27 JOBS=1` on e4676e7 found code 4 at tt (7.687 mV before, 0.427 mV after, range
97.41 mV) and gave, from build/trim27/table.md:

| Corner | Offset at code 0 (mV) | Offset with code 4, two frames (mV) | Figure (mV) | CPU (s) |
|---|---|---|---|---|
| ss_cold | 7.141 | 0.2587, 0.2592 | 0.259 | 255 |
| ss_hot | 7.092 | -0.1670, -0.1680 | 0.168 | 243 |
| ff_hot | 8.277 | -0.9365, -0.9380 | 0.938 | 210 |
| ss_cold_lv_rclo | 8.311 | 0.3507, 0.3507 | 0.351 | 182 |
| tt_cold_lv_rclo | 8.320 | -0.1011, -0.0994 | 0.101 | 223 |
| ss_hot_lv_rclo | 8.258 | -0.1348, -0.1352 | 0.135 | 164 |
| ff_hot_lv_rclo | 8.272 | -0.8977, -0.8978 | 0.898 | 152 |
| ff_hot_lv_rchi | 7.101 | -0.8284, -0.8283 | 0.828 | 152 |

The code found at 27 C keeps the held offset within 0.94 mV at every corner, against the
specification's 3 mV, so nothing needed mending here. At ss_cold and ff_hot the search at the corner
itself also picks code 4, and the held figure matches its residual within 2 uV. The offset at code 0
moves by 1.2 mV between corners, mostly with Cf (7.1 mV with cap high, 8.3 mV with cap low). Four
steps of the DAC move further, with Cf and with the bias generator's DAC current (the range is
79.5 mV at ss_cold and 115.4 mV at ff_hot against 97.4 mV at tt), which takes the residual from
-0.43 mV at tt to +0.26 mV at ss_cold and -0.94 mV at ff_hot, less than half a step. The bench's
20 nA of dark current is the same at every temperature. The DAC's unit current, fed from a fixed
1.16 uA in its block bench, moves by 0.6 % between ss_cold and ff_hot, and in the channel the bias
generator's ib_dac branch adds its own spread (1.05 to 1.20 uA over the crossed corners in the
biasgen block bench on 885373a). A real photodiode's dark current grows with temperature, which the
bench does not model. The search at tt took 496 s of CPU and the eight held runs 1,581 s.

After the OTA's cascode change (doc/failures/integrator.md) and the DAC reference drawn as four
copies of m=23, `make trim27 JOBS=2` on 176b918 found code 4 again at tt (7.685 mV before,
0.383 mV after, range 96.84 mV, 450 s of CPU) and gave:

| Corner | Offset at code 0 (mV) | Offset with code 4, two frames (mV) | Figure (mV) | CPU (s) |
|---|---|---|---|---|
| ss_cold | 7.140 | 0.2990, 0.2983 | 0.299 | 211 |
| ss_hot | 7.092 | -0.1256, -0.1275 | 0.128 | 190 |
| ff_hot | 8.276 | -0.8866, -0.8867 | 0.887 | 236 |
| ss_cold_lv_rclo | 8.310 | 0.3960, 0.3984 | 0.398 | 221 |
| tt_cold_lv_rclo | 8.317 | -0.0526, -0.0528 | 0.053 | 210 |
| ss_hot_lv_rclo | 8.255 | -0.0880, -0.0888 | 0.089 | 216 |
| ff_hot_lv_rclo | 8.270 | -0.8474, -0.8486 | 0.849 | 200 |
| ff_hot_lv_rchi | 7.100 | -0.7841, -0.7859 | 0.786 | 210 |

Every held offset is within 0.89 mV, against the specification's 3 mV.

Not run: mismatch samples at the iref corners or with the code kept from 27 C, the iref corners at
ss_hot, ff_cold or the crossings.

## Resolution of the held value

The held values are transient results, so they move with the simulator's time steps. Two runs
show how far. Both are the ramp bench at tt (benches/ramp.sp with the post of
signoff/ppgchannel.toml, 9 levels) on commit 885373a, the tree before the vcm decoupling, with
the schematic blocks and the extracted sampler core. Each is `signoff sim CONFIG ramp --corner tt
--samples 0` with a scratch configuration outside signoff/ that holds only this bench. The default
run has the [spice] options of signoff/ppgchannel.toml (xtrtol=7 method=gear), and the other adds
reltol=1e-4 to them.

| Charge (pC) | Held, default (mV) | Held, reltol=1e-4 (mV) | Moved (uV) | INL, default (uV) | INL, reltol=1e-4 (uV) |
|---|---|---|---|---|---|
| 0 | 7.6860 | 7.6848 | -1.2 | 0 | 0 |
| 0.125 | 47.8499 | 47.8415 | -8.4 | 1.0 | 1.5 |
| 0.25 | 88.0134 | 87.9976 | -15.8 | 1.6 | 2.5 |
| 0.375 | 128.1771 | 128.1527 | -24.4 | 2.4 | 2.4 |
| 0.5 | 168.3405 | 168.3102 | -30.3 | 2.9 | 4.8 |
| 0.625 | 208.5032 | 208.4655 | -37.7 | 2.7 | 4.9 |
| 0.75 | 248.6661 | 248.6180 | -48.1 | 2.7 | 2.2 |
| 0.875 | 288.8284 | 288.7772 | -51.2 | 2.1 | 6.3 |
| 1 | 328.9892 | 328.9261 | -63.1 | 0 | 0 |

| Figure | Default | reltol=1e-4 |
|---|---|---|
| Held full scale | 321.303 mV | 321.241 mV |
| INL, endpoint fit | 0.00088 % | 0.00195 % |
| Held error 200 ns after the hold edge | 0.0014 mV | 0.0012 mV |
| Time points written (ramp.tsv) | 58,765 | 102,314 |
| Wall time, one core of a loaded 8-core machine | 1,364 s | 2,566 s |

Every level moves by 1 to 63 uV, almost in proportion to the charge, so the tighter tolerance
mostly lowers the gain, by 0.019 % of full scale. A straight line through the moves leaves at most
2.6 uV, and the INL of a level moves by up to 4.2 uV (0.0013 % of full scale). We read the held
values as follows:

- The full scale is resolved to about 0.1 mV, which is far inside the specification's 283.3 to
  383.3 mV.
- INL is resolved to about 5 uV, 0.0015 % of full scale. The 0.0009 % at tt (2.9 uV) and the
  0.0019 % with the tighter tolerance are the same result, and only the first significant digit of
  an INL figure above about 0.003 % (10 uV) can be compared between runs. The specification's
  0.1 % is far above that.
- The settling figure (microvolts against 0.5 mV) is unaffected.

An earlier 17-level ramp at ss_cold gave 0.011 % of INL, all from one level, 0.75 pC at -33 uV
from the endpoint line, against 0.0014 % for the 9 levels of the `make check` run of 3952115 at
ss_cold. To see whether that level stands off its neighbours in the circuit, a scratch copy of the
ramp deck at ss_cold runs one warm-up frame and then three levels of the 17-level ramp (0.6875,
0.75 and 0.8125 pC), with the post's INL over the three. The runs are `signoff sim CONFIG ramp
--corner ss_cold --samples 0` on 885373a, with scratch configurations outside signoff/ as above.

| Run | 0.6875 pC (mV) | 0.75 pC (mV) | 0.8125 pC (mV) | 0.75 pC from its neighbours' chord | Time points |
|---|---|---|---|---|---|
| default options | 212.5240 | 231.1922 | 249.8624 | -1.0 uV | 23,347 |
| reltol=1e-4 | 212.5281 | 231.1915 | 249.8705 | -7.8 uV | 42,240 |
| default, photocurrent through a 0 V sense source | 212.5240 | 231.1922 | 249.8624 | -1.0 uV | 23,359 |

The third run integrates the bench's photocurrent over each frame, which gives 0.687438, 0.749933
and 0.812427 pC. These lie on a straight line within 1 aC (0.3 uV held), so the charge that the
bench delivers has no kink at 0.75 pC. The level does not stand off its neighbours in the circuit
either, and the -33 uV is a property of that run rather than of the channel at that charge. The
one mechanism that these runs show is the time-step sequence. The tighter tolerance moves the
three levels by +4.1, -0.7 and +8.1 uV at ss_cold, and the middle one's distance from the chord
by 6.8 uV. A single 33 uV error is four times the largest movement seen here, and the
17-level run itself was not repeated (about 2,400 s of CPU), so what made that one frame's error
was not pinned down. A 17-level INL below about 0.01 % at ss_cold should be read with this in mind.

## Power-up sequences

The start-up bench ramps the supply, vcm and iref from zero in 1 us with every node at zero, runs
clk from time zero, and releases rst_n 4 us after the ramp (5.03 us). It prints the first held
sample after rst_n against the seventh frame of the same dark charge (first_frame, in % of the
specification's 333.3 mV held full scale), the lowest and highest g_rst while rst_n is low, and the
largest gate-source or gate-drain voltage of any MOSFET that the IP sizes or drives. With the reset
keeper (circuits/drivers.spice, commit bdc7be6) the same bench was run at the other corners below,
each with `signoff sim ... startup --corner C --samples 0 -j 1` through sweep/corners.py, the
sampler core extracted and the other blocks as schematics.

| Corner | first_frame (%) | g_rst while rst_n is low (V) | Gate stress from power-up (V) | Where |
|---|---|---|---|---|
| ss_hot | 0.0005 | 1.918 to 2.062 | 1.822 | keeper output PMOS |
| ff_cold | 0.0003 | 1.935 to 2.046 | 1.954 | bias generator XM14, supply ramp |
| ss_cold_lv_rclo | 0.0003 | 1.963 to 2.053 | 1.923 | CMFB refresh switch XM17 |
| tt_cold_lv_rclo | 0.0001 | 1.965 to 2.050 | 1.911 | CMFB refresh switch XM17 |
| ss_hot_lv_rclo | 0.0006 | 1.919 to 2.048 | 1.812 | keeper output PMOS |
| ff_hot_lv_rclo | 0.0004 | 2.002 to 2.048 | 1.773 | keeper output PMOS |
| ff_hot_lv_rchi | 0.0006 | 1.995 to 2.061 | 1.776 | keeper output PMOS |

The g_rst range starts 1 us after the supply reaches 99 %, where g_rst is still rising at the slow
corners. Before the keeper the first frame held 41.66 mV against 7.69 mV at tt (10.19 %), with g_rst
at 0.48 to 0.59 V while rst_n was low (commit 05f872f).

`make powerup` runs the same deck with other supply ramps and releases (sweep/powerup.toml), each
release 10 ns after a clock edge, at tt, ss_cold, ff_hot and ff_cold. The table below is what it
printed on the circuits of bdc7be6. The sweep's gate-stress row carries the 1.94 V that holds
between corners, so a figure between 1.94 and 1.98 V reads as missed there.

| Sequence | Row | tt | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 1 ns step, rst_n 0.3 us later | first_frame (%) | 0.47 (missed) | 2.18 (missed) | 0.012 | 0.72 (missed) |
| | lowest g_rst before the release (V) | 0.373 | 0.161 | 1.658 | 0.877 |
| | gate stress (V) | 1.838 | 2.136 | 1.991 | 1.992 |
| 20 ns ramp, rst_n 1 us later | first_frame (%) | 0.006 | 0.32 (missed) | 0.009 | 0.009 |
| | lowest g_rst before the release (V) | 1.954 | 1.612 | 1.981 | 1.962 |
| | gate stress (V) | 1.815 | 1.949 | 1.994 | 1.989 |
| 20 ns ramp, rst_n 2 us later | first_frame (%) | 0.0003 | 0.026 | 0.0001 | 0.00005 |
| | lowest g_rst while rst_n is low (V) | 1.951 | 1.642 | 1.968 | 1.932 |
| | gate stress (V) | 1.815 | 1.951 | 1.994 | 1.989 |
| 5 us ramp, rst_n 1 us later | first_frame (%) | 0.0005 | 0.019 | 0.0002 | 0.0004 |
| | lowest g_rst while rst_n is low (V) | 1.975 | 1.984 | 1.994 | 1.949 |
| | gate stress (V) | 1.794 | 1.949 | 1.919 | 1.930 |

The lowest g_rst is taken from 1 us after the supply reaches 99 % to the release, or over the last
20 ns before the release when rst_n rises sooner. The output common-mode error 20 us after power-up
stays within 2.2 mV in every run. What the sequences show:

- The keeper only pumps once vreg is near 0.9 V, and after a fast ramp the boost reference takes
  about 1.5 us to settle at ss_cold. A release 0.3 us after a step, or 1 us after a 20 ns ramp at
  ss_cold, therefore finds g_rst below its level and the integrator not yet reset, and the first
  frame misses. With rst_n 2 us after a 20 ns ramp every corner holds first_frame, and the
  datasheet asks for rst_n low for at least 2 us after the supply is up.
- With a 1 ns step or a 20 ns ramp at ff the drivers' rst_int receiver XMrst_p sees 1.99 V from
  gate to drain at about 22 ns, because its logic rail vddl trails the supply through 14 kOhm
  and 5 pF while rst_int follows the supply. The landed drivers before the keeper gave 1.994 V
  there too (ff_hot, 20 ns ramp, rst_n 1 us later, commit 05f872f), and they failed first_frame
  there (15.00 mV against 8.28 mV). The gate-stress rows are judged on the 1 us ramp, and
  signoff/pending lists the fast ramp.
- At ss_cold the largest figure is a CMFB refresh switch at 1.949 to 1.951 V with every ramp, as
  with the start-up bench's own (gate_stress_aim_cmfb in signoff/pending).
- With a 1 ns step at ss_cold a keeper output PMOS reached 2.136 V, with g_rst still at 0.16 V
  when rst_n rose. That sequence lies outside the datasheet's power-up requirement.

## Crossed corners

The locked corners pair slow transistors with the low supply and high passives, and fast ones
with the high supply and low passives, and the sweep above only moves the temperature. The crossed
corners pull these apart within the specification's ranges, to show whether a block stops working
where the pairing breaks. Every block bench of benches/blocks/blocks.toml runs once at each crossing, with
the two short whole-channel benches that hold rows, stb and noise, and the ramp, trim and start-up
benches run at five of them (below). The configuration is
sweep/crossed.toml, outside signoff/, so CI never runs it. Like signoff/ppgchannel.toml it
simulates the drawn sampler core's capacitance-only extraction, here in the block benches too
(and `make blocks` now does the same). Every run's cells.spice holds the core's wiring
capacitors, although signoff's status lines say "on the schematic".

| Corner | Process | vdd (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ss_cold_hv_rchi | ss | 1.98 | -20 | high |
| ss_cold_lv_rclo | ss | 1.62 | -20 | low |
| ss_hot_lv_rclo | ss | 1.62 | 85 | low |
| ff_hot_lv_rchi | ff | 1.62 | 85 | high |
| ff_hot_lv_rclo | ff | 1.62 | 85 | low |
| ff_cold_hv_rchi | ff | 1.98 | -20 | high |
| ff_hot_hv_rchi | ff | 1.98 | 85 | high |
| tt_cold_lv_rchi | tt | 1.62 | -20 | high |
| tt_cold_lv_rclo | tt | 1.62 | -20 | low |
| tt_hot_hv_rchi | tt | 1.98 | 85 | high |
| tt_hot_hv_rclo | tt | 1.98 | 85 | low |

The rows are named sweep_*. Those with a limit carry the specification's (pm_dm, pm_cm at least
55 deg, noise at most 150 uV, the sampler core's INL at most 0.1 % and settling at most 0.5 mV) or
a block budget of the architecture that a block bench prints: open-loop gain at least 75 dB over
the swing, tail margin at least 50 mV, trim range at least 60 mV at the integrator output, driven
gate edges within 2 ns, reset switch under 200 Ohm, S3 plus S4 at most 5 kOhm, gate stress at most
1.98 V in the drivers, bootstrap and sampler, and CMFB phases that never overlap. The block
currents are reported without a limit, because their budgets hold at typical. signoff judges each
row at its corner and exits non-zero when one is missed or cannot be measured.

The ramp, trim and start-up benches are those of signoff/ppgchannel.toml (9 charge levels) and run
at ss_cold_lv_rclo, tt_cold_lv_rclo, ss_hot_lv_rclo, ff_hot_lv_rclo and ff_hot_lv_rchi, the
crossings of a low supply with low passives or with fast transistors. Their rows carry the
specification's limits:

| Row | Figure | Limit |
|---|---|---|
| sweep_held_fs | ramp.held_fs_mv | 283.3 to 383.3 mV |
| sweep_inl | ramp.inl_pct | 0.1 % |
| sweep_settle | ramp.settle_mv | 0.5 mV |
| sweep_gate_stress | ramp.gate_stress_v | 1.94 V |
| sweep_startup_cm | startup.cm_err_mv | 10 mV |
| sweep_gate_stress_startup | startup.gate_stress_v | 1.94 V |
| sweep_offset_trimmed | trim.offset_after_mv | 3 mV |
| sweep_trim_range_channel | trim.range_mv | 60 mV |

Each of these rows names its five corners, and sweep/corners.py runs a bench only at the corners
of its rows when every row of the bench names them. A bench with a row that names none, as every
block bench has, runs at every crossing. The three benches set their own `minutes` (90 for the
ramp, 60 for the others), because a 2 us frame costs 125 to 146 s of CPU at tt and the ramp's 10
frames pass signoff's 30 minutes on a loaded machine. The whole-channel benches of the corner
sweep do the same (120 minutes for the 17-level ramp).

One of these runs has been made, to try the configuration: `make crossed
CROSSED_RUNS=startup.ss_cold_lv_rclo JOBS=1` on commit 0108171 (with the vcm decoupling of
533ccd7), schematic blocks and extracted sampler core. It gave sweep_startup_cm 2.90 mV and
sweep_gate_stress_startup 1.925 V, both met, in 1,374 s of CPU. The other 14 wait for the drivers'
redesign and cheaper frames.

### Running it

    make crossed JOBS=2

Each bench runs at one corner on one core through sweep/corners.py, as in the corner sweep, into
build/crossed/BENCH.CORNER with its log and status record in build/crossed/logs. CROSSED_RUNS
picks a subset (`python3 sweep/corners.py list --config sweep/crossed.toml` prints all 92). The
table step writes build/crossed/table.md with every run's status and every row against its
limit, and marks a figure that signoff missed or could not measure.

The record below comes from `make crossed JOBS=2`, stopped during the fourth corner so that
scratch copies of the drivers deck could use a core, and continued as two `make crossed JOBS=1
CROSSED_RUNS=...` lists side by side, each run once. The sampler bench, at about 600 to 1,000 s the
longest, was left out at the corners marked not run in the CPU table.

### After the OTA's cascode change

The tables below came before the OTA's cascode change (doc/failures/integrator.md, "Full-swing
gain restored at 85 C and 1.62 V"). Since then the stb bench has run at all eleven crossings and
the noise bench at five (`signoff sim sweep/crossed.toml stb --corner C --samples 0` and the same
for noise, on 69afe8b, extracted core). The smallest OTA gain over the swing is 76.27 to 76.57 dB
at ss_hot_lv_rclo, ff_hot_lv_rclo and ff_hot_lv_rchi, against 71.28 to 71.94 dB in the tables
below, and 81.67 to 85.31 dB at the other eight. Both phase margins are at least 64.2 deg at every
crossing. The noise estimate is 122.08, 121.93 and 122.04 uV at tt_hot_hv_rclo, ss_hot_lv_rclo
and ff_hot_lv_rclo, and 108.91 and 108.69 uV at ff_hot_hv_rchi and tt_hot_hv_rchi, within the
budget's 125 uV. The ramp and start-up benches were not rerun at the crossings; the trim code of
27 C was (Production trim records).

### Whole channel at five crossings

With the regulated boosters and the vcm decoupling, `make crossed` also runs the ramp, trim and
start-up benches at the five crossings below, with the rows of signoff/ppgchannel.toml as sweep_
rows that carry the specification's limits (gate stress against the plan's 1.94 V). stb and noise
were run there again on the same tree. Each figure is from `python3 sweep/corners.py run --config
sweep/crossed.toml RUN` (the runs of `make crossed JOBS=6 CROSSED_RUNS=...`) on commit f0459bb,
with the drawn sampler core extracted and the other blocks as schematics, and is copied from
build/crossed/table.md. The first ramp runs at ff_hot_lv_rclo and tt_cold_lv_rclo failed in their post step, which was
changed while they ran to read a CPU line that their decks did not yet print; both were run once
more on commit e921ce6, whose circuits are the same.

| Row | Limit | ss_cold_lv_rclo | ss_hot_lv_rclo | ff_hot_lv_rchi | ff_hot_lv_rclo | tt_cold_lv_rclo |
|---|---|---|---|---|---|---|
| Held full scale (mV) | 283.3 to 383.3 | 345.5 | 345.3 | 298.9 | 345.7 | 345.7 |
| Held INL (%) | 0.1 | 0.0061 | 0.0084 | 0.0044 | 0.013 | 0.0027 |
| Held error 200 ns after the hold edge (mV) | 0.5 | 0.0013 | 0.0025 | 0.0010 | 0.0013 | 0.0008 |
| Gate stress over the ramp frames (V) | 1.94 | 1.920 | 1.869 | 1.872 | 1.872 | 1.907 |
| Output common-mode error 20 us after power-up (mV) | 10 | 1.20 | 1.46 | 0.49 | 0.47 | 0.064 |
| Gate stress from power-up (V) | 1.94 | 1.925 | 1.855 | 1.916 | 1.923 | 1.913 |
| Held offset after trim (mV) | 3 | 0.85 | 0.54 | 0.19 | 0.17 | 0.57 |
| Trim range at the integrator output (mV) | 60 | 92.3 | 96.9 | 83.7 | 105.6 | 97.7 |
| Differential phase margin, worst state (deg) | 55 | 74.0 | 74.8 | 76.8 | 76.0 | 74.6 |
| Common-mode phase margin, worst state (deg) | 55 | 73.9 | 74.6 | 73.6 | 74.5 | 74.0 |
| Noise estimate (uV) | 150 | 98.1 | 118.9 | 106.5 | 118.8 | 97.9 |
| Loop gain at the ends of the swing (dB) | 75 (budget) | 79.7 | 71.9 (missed) | 71.3 (missed) | 71.3 (missed) | 79.7 |

Every row of the specification is met at the five crossings, and the gate stress stays within
1.94 V in the ramp and from power-up. The loop gain at the ends of the swing misses the budget's
75 dB at the three 1.62 V, 85 C crossings, as it does at ss_hot (ota_gain_ss_hot in
signoff/pending): the integrator's sources and sinks of the noise change leave the cascodes too
little headroom there. It is a budget and not a row of the specification, and the INL at those
crossings is at most 0.013 %.

The ramp costs 630 to 800 s of CPU at the crossings (about 63 to 80 s a frame, with up to
fourteen runs on the eight cores), the trim 600 to 710 s and the start-up 580 to 770 s
(build/crossed/logs, user and system time of each run).

### Figures with the earlier drivers

The figures of this section and the three after it were made on the earlier drivers (diode
lift, commit 885373a). The drivers bench's figures with the regulated boosters are in
doc/switches.md, and the whole channel at five crossings is in the section after them.
Every figure below is from the runs of the CPU table, each one `signoff sim sweep/crossed.toml
BENCH --corner CORNER --samples 0` on the circuits of this tree, with the drawn sampler core
extracted (capacitance only) and the other blocks as schematics. The row table and the failed
runs after it are copied from build/crossed/table.md, which sweep/corners.py wrote. A figure that
signoff missed is marked, and an empty cell is a run that was not made.

| Row | Limit | Unit | ss_cold_hv_rchi | ss_cold_lv_rclo | ss_hot_lv_rclo | ff_hot_lv_rchi | ff_hot_lv_rclo | ff_cold_hv_rchi | ff_hot_hv_rchi | tt_cold_lv_rchi | tt_cold_lv_rclo | tt_hot_hv_rchi | tt_hot_hv_rclo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sweep_pm_dm | at least 55 | deg | 69.84 | 68.87 | 69.8 | 71.48 | 71.24 | 71.31 | 71.97 | 69.82 | 69.56 | 71.3 | 71.06 |
| sweep_pm_cm | at least 55 | deg | 66.72 | 66.16 | 67.05 | 65.71 | 66.37 | 66.44 | 66.62 | 65.57 | 66.28 | 67.13 | 67.8 |
| sweep_noise | at most 150 | uV | 77.33 | 82.48 | 100.5 | 92.76 | 98.05 | 74.01 | 94.27 | 76.75 | 82.14 | 94.19 | 100.7 |
| sweep_sampler_inl | at most 0.1 | % | 0.001342 | 0.0007665 | 0.0008326 | 0.0007641 | 0.001032 | 0.001217 | 0.001086 | 0.0005791 | 0.0008604 |  | 0.00112 |
| sweep_sampler_settle | at most 0.5 | mV | 0.0001 | 0.0022 | 0.0027 | 0.0097 | 0.0089 | 0.0002 | 0.0015 | 0.0005 | 0.001 |  | 0.0012 |
| sweep_gain_mid | at least 75 | dB | 85.32 | 83.45 | 81.39 | 80.65 | 80.65 | 84.41 | 83 | 83.06 | 83.06 | 83.44 | 83.44 |
| sweep_gain_low | at least 75 | dB | 84.38 | 81.52 | 76.76 | 76.24 | 76.25 | 83.53 | 80.96 | 81.17 | 81.18 | 81.53 | 81.53 |
| sweep_gain_high | at least 75 | dB | 84.38 | 81.52 | 76.76 | 76.24 | 76.25 | 83.53 | 80.96 | 81.17 | 81.18 | 81.53 | 81.53 |
| sweep_tail_margin | at least 50 | mV | 113.4 | 111.4 | 156.1 | 186 | 186 | 142.8 | 188.5 | 125.9 | 125.9 | 173.4 | 173.4 |
| sweep_trim_range | at least 60 | mV | 80.13 | 101 | 101.3 | 80.18 | 101.3 | 80.22 | 80.39 | 80.01 | 101.1 | 80.41 | 101.6 |
| sweep_edge_rise | at most 2 | ns | 0.9241 | 27.71 (missed) | not measured | not measured | not measured | 0.665 | 0.6608 | 2.621 (missed) | 27.98 (missed) | 0.7312 | 0.7475 |
| sweep_edge_fall | at most 2 | ns | 0.3728 | 79.99 (missed) | not measured | not measured | not measured | 0.2893 | 0.3946 | 80.05 (missed) | 80.09 (missed) | 0.425 | 0.4166 |
| sweep_cmfb_dead_time | at least 0 | ns | 1.197 | 2.447 | not measured | not measured | not measured | 0.8552 | 0.7547 | 2.232 | 2.142 | 0.867 | 0.8484 |
| sweep_reset_switch | at most 200 | Ohm | 72.91 | 108.2 | not measured | not measured | not measured | 48 | 128 | 96.61 | 94.83 | 121.1 | 120.7 |
| sweep_s3_s4 | at most 5000 | Ohm | 494.6 | 1.507e+05 (missed) | not measured | not measured | not measured | 309.8 | 1071 | 8648 (missed) | 4.241e+04 (missed) | 847.6 | 950.3 |
| sweep_drivers_stress | at most 1.98 | V | 1.951 | 1.706 | not measured | not measured | not measured | 1.941 | 1.928 | 1.609 | 1.62 | 1.942 | 1.943 |
| sweep_bootstrap_stress | at most 1.98 | V | 1.937 | 1.608 | not measured | not measured | not measured | 1.915 | 1.922 | 1.614 | 1.594 | 1.927 | 1.911 |
| sweep_sampler_stress | at most 1.98 | V | 1.795 | 1.415 | not measured | not measured | not measured | 1.792 | 1.789 | 1.45 | 1.425 | 1.795 | 1.748 |
| sweep_integrator_current | none | uA | 219.1 | 215.3 | 222.4 | 223.1 | 223.1 | 220 | 226.1 | 215.8 | 215.8 | 225.7 | 225.7 |
| sweep_bias_current | none | uA | 44.43 | 43.23 | 44.39 | 45.03 | 45.03 | 45.19 | 45.96 | 43.6 | 43.6 | 45.63 | 45.63 |
| sweep_dac_current | none | nA | 359.4 | 358.4 | 359.5 | 359.6 | 359.6 | 359.7 | 360.4 | 358.6 | 358.6 | 360.4 | 360.4 |
| sweep_drivers_current | none | uA | 26.64 | 25.84 | not measured | not measured | not measured | 25.65 | 26.86 | 20.39 | 25.39 | 26.07 | 32.4 |
| sweep_swing_margin_low | none | mV | 118.3 | 114.9 | 133.2 | 115.8 | 115.8 | 103.7 | 118.8 | 107.6 | 107.6 | 127.3 | 127.3 |
| sweep_swing_margin_high | none | mV | 122.1 | 116.5 | 120.3 | 122.6 | 122.6 | 119.6 | 154.3 | 115.4 | 115.4 | 156.2 | 156.2 |
| sweep_integrator_step | none | mV | -445.9 | -563.2 | -563.1 | -445.7 | -563.1 | -445.8 | -445.8 | -445.8 | -563.2 | -445.8 | -563.2 |
| sweep_integrator_cm | none | mV | -2.592 | -2.431 | -3.266 | -0.9885 | -0.3088 | 0.07208 | -0.2193 | -1.688 | -1.105 | -1.472 | -1.306 |
| sweep_dac_reference | none | uA | 1.058 | 1.053 | 1.103 | 1.2 | 1.2 | 1.174 | 1.203 | 1.11 | 1.11 | 1.154 | 1.154 |
| sweep_dac_unit | none | nA | 11.59 | 11.56 | 11.6 | 11.6 | 11.6 | 11.6 | 11.63 | 11.57 | 11.57 | 11.63 | 11.62 |
| sweep_dac_droop | none | % | 0.01158 | 0.01303 | 0.08002 | 0.1058 | 0.1058 | 0.02257 | 0.09164 | 0.01846 | 0.01801 | 0.07623 | 0.07615 |
| sweep_dac_rails | none | nA | 4344 | 4747 | 4500 | 3238 | 4294 | 4062 | 4006 | 3439 | 4592 | 4010 | 5346 |
| sweep_rail_inset_top | none | mV | 94.89 | 68.28 | not measured | not measured | not measured | 97.59 | 107.3 | 70.44 | 69.39 | 101.3 | 99.38 |
| sweep_rail_inset_bottom | none | mV | 82.54 | 54.72 | not measured | not measured | not measured | 81.3 | 80.25 | 62.76 | 55.75 | 79.63 | 72.3 |
| sweep_s1_on_low | none | Ohm | 79.95 | 110.6 | not measured | not measured | not measured | 50.06 | 96.65 | 89.61 | 92.91 | 97.99 | 99.99 |
| sweep_s1_on_high | none | Ohm | 85.56 | 125.8 | not measured | not measured | not measured | 52.85 | 101.9 | 98.77 | 103.2 | 103.5 | 106.2 |
| sweep_s2s_on | none | Ohm | 667.8 | 3423 | not measured | not measured | not measured | 551 | 1319 | 2530 | 2625 | 1301 | 1346 |
| sweep_sampler_fs | none | mV | 334.2 | 305.7 | 305.7 | 334.5 | 306.1 | 334.5 | 334.5 | 334.3 | 305.9 |  | 305.8 |
| sweep_noise_reset | none | uV | 34.58 | 33.95 | 42.05 | 44.86 | 43.67 | 32.44 | 42.86 | 34.09 | 33.45 | 42.69 | 41.95 |

Every run that failed did so because signoff missed a row or could not measure one:

| Run | Status | CPU (s) | Wall (s) |
|---|---|---|---|
| drivers_block.ss_cold_lv_rclo | failed with exit 1, see logs/drivers_block.ss_cold_lv_rclo.log; missed: sweep_edge_fall, sweep_edge_rise, sweep_s3_s4 | 128 | 127 |
| drivers_block.ss_hot_lv_rclo | failed with exit 1, see logs/drivers_block.ss_hot_lv_rclo.log; not measured: 14 rows | 140 | 140 |
| drivers_block.ff_hot_lv_rchi | failed with exit 1, see logs/drivers_block.ff_hot_lv_rchi.log; not measured: 14 rows | 143 | 144 |
| drivers_block.ff_hot_lv_rclo | failed with exit 1, see logs/drivers_block.ff_hot_lv_rclo.log; not measured: 14 rows | 119 | 118 |
| drivers_block.tt_cold_lv_rchi | failed with exit 1, see logs/drivers_block.tt_cold_lv_rchi.log; missed: sweep_edge_fall, sweep_edge_rise, sweep_s3_s4 | 183 | 182 |
| drivers_block.tt_cold_lv_rclo | failed with exit 1, see logs/drivers_block.tt_cold_lv_rclo.log; missed: sweep_edge_fall, sweep_edge_rise, sweep_s3_s4 | 181 | 180 |

### What holds

At every crossing run, stb, noise, the integrator, the bias generator and the trim DAC meet every
row, and the sampler core converts wherever its bench ran:

- Phase margins at least 68.9 deg differential and 65.6 deg common mode, open-loop gain at least
  76.2 dB at the ends of the swing (ff and 85 C at 1.62 V), tail margin at least 111 mV.
- Noise estimate at most 100.7 uV (tt_hot_hv_rclo).
- Trim range at least 80.0 mV, where Cf is largest (cap high).
- Sampler core INL at most 0.0013 % and settling at most 0.0097 mV, also at the corners where the
  drivers miss their budgets below.
- At 1.98 V every drivers budget is met, and the gate stress is at most 1.951 V (drivers, at
  ss_cold_hv_rchi), 1.937 V (bootstrap) and 1.795 V (sampler).

### What misses: boosted gates at 1.62 V

The drivers bench misses at every 1.62 V corner. Where g_s3 never reaches the bench's 1.8 V edge
threshold, its rise measure finds nothing and signoff voids every figure of the run, so the table
above reads "not measured" there. The bench prints its figures in its log all the same, and the
next table takes them from build/crossed/drivers_block.CORNER/spec/drivers_block/CORNER/run.log.
The last two columns are scratch copies of that deck: the locked ss_cold (ss, 1.62 V, -20 C, res
and cap high) with the extracted core, and ff_hot_lv_rchi with the core's schematic.

| Figure (drivers bench log) | ss_cold_hv_rchi | ss_cold_lv_rclo | tt_cold_lv_rchi | tt_cold_lv_rclo | ss_hot_lv_rclo | ff_hot_lv_rchi | ff_hot_lv_rclo | ss_cold, extracted core (scratch) | ff_hot_lv_rchi, schematic core (scratch) |
|---|---|---|---|---|---|---|---|---|---|
| g_s3 high (V) | 2.218 | 1.835 | 1.895 | 1.825 | 1.796 | 1.761 | 1.695 | 1.898 | 1.983 |
| g_s3 lowest in hold (V) | 2.183 | 1.807 | 1.879 | 1.807 | 1.779 | 1.677 | 1.662 | 1.873 | 1.693 |
| g_s2s high (V) | 2.425 | 2.100 | 2.061 | 2.068 | 1.992 | 1.890 | 1.908 | 2.093 | 1.946 |
| g_s2s lowest over its high phase (V) | 2.160 | 1.780 | 1.764 | 1.760 | 1.606 | 1.502 | 1.485 | 1.779 | 1.715 |
| g_rst lowest (V) | 2.453 | 2.123 | 2.074 | 2.084 | 1.892 | 1.727 | 1.733 | 2.112 | 1.730 |
| S3 rise, 0.2 to 1.8 V (ns) | 0.86 | 27.71 | 2.62 | 27.98 | none | none | none | 4.07 | 0.83 |
| reset switch (Ohm) | 73 | 108 | 97 | 95 | 233 | 327 | 317 | 110 | 323 |
| S2S at 0.80 V (Ohm) | 668 | 3,423 | 2,530 | 2,625 | 17,298 | 25,666 | 34,290 | 3,470 | 2,250 |
| S3 at 0.80 V (Ohm) | 148 | 513 | 251 | 362 | 571 | 674 | 757 | 344 | 604 |
| S3 at 1.08 V (Ohm) | 340 | 150,120 | 8,227 | 41,985 | 32,332 | 45,451 | 63,359 | 23,142 | 32,921 |
| S3 plus S4, worst level (Ohm) | 495 | 150,665 | 8,648 | 42,406 | 34,992 | 53,227 | 70,855 | 23,637 | 40,710 |

The bench gives each gate's lowest level over its high phase to the on-resistance replicas, so
every resistance is the switch at its weakest point of the phase. We see three causes.

- **S3 boost.** The S3 booster has the smallest Cb (9 um a side, 0.16 pF, 0.14 pF with cap low),
  which was chosen to keep S3's gate-drain voltage within 1.98 V at ff_cold
  (doc/failures/drivers.md). The drawn core adds 40 fF of wiring to g_s3, 15 fF of it to g_s2s,
  so Cb / (Cb + load) falls. At ss_cold_lv_rclo g_s3 settles at 2.08 V with the schematic core and
  1.83 V with the extracted one (scratch copies of the deck with each core). It then crosses 1.8 V
  after 28 ns at the cold 1.62 V corners with cap low, after 2.6 ns at tt_cold_lv_rchi, and never
  at 85 C.
- **S2S dip at the S2F edge.** g_s2f and g_s2s run side by side in the core with 15.3 fF between
  them. When S2F opens, g_s2f falls by about 2.1 V and g_s2s dips from 2.08 to 1.82 V
  (locked ss_cold, extracted), then recovers most of it within 10 ns. The S2S booster's bottom
  plate drops from 0.77 to 0.60 V with it, because Mlift (2/0.15 um, gate at vddl) holds it
  weakly. With the schematic core there is no dip. The dip comes exactly when S2S alone holds
  the common-mode plate, and S2S at its lowest level reads 2.5 to 3.5 kOhm at the cold 1.62 V
  corners. With R1 (about 3.7 kOhm with res high) and Cs of 4.46 pF that is 32 ns at the locked
  ss_cold, against the budget of a third of the 80 ns gap (26.7 ns, 19.8 ns with the schematic
  core in doc/switches.md). The dip also crosses 1.8 V, so the bench's S2S fall measure runs from
  the S2F edge to the S2S edge and reads 80 ns. The S2S edge itself falls from 2.0 V to 0.36 V in
  about 0.5 ns in the scratch waveforms.
- **Low lift and droop at 85 C.** vlift, a diode-connected 10/1 um NMOS, is 0.60 to 0.69 V at
  ff and 85 C against 0.78 V at ss and -20 C, and the boosted gates droop while high (g_s2s by
  157 to 200 mV over its 1.4 us, g_s3 by about 0.27 V over the 400 ns hold at ff_hot_lv_rchi with
  the schematic core), as doc/switches.md notes for the pre-drive PMOS at ff_hot. The reset gate's
  lowest level is then 1.73 V at ff and 1.89 V at ss, so the reset switch (12/0.15 um, 0.93 V of
  gate-source at ff) reads 317 to 327 Ohm at ff_hot_lv and 233 Ohm at ss_hot_lv_rclo against its
  200 Ohm budget. The schematic core gives the same 323 Ohm at ff_hot_lv_rchi, so this one is not
  the extraction. With the dip on top of the droop S2S reaches 1.49 to 1.61 V (0.69 to 0.81 V of
  gate-source) and 17 to 34 kOhm, and (R1 + Ron of S2S) Cs is 70 to 130 ns.

The locked ss_cold with the extracted core misses the edge budget as well (S3 rises in 4.1 ns),
so the first two causes are not confined to the crossings. CI did not show them, because
`make blocks` ran the drivers bench with the core's schematic, and the ramp bench at ss_cold
meets its INL and settling rows. The corner sweep's ramp at ss_hot (1.62 V, 85 C, res and cap
high, extracted core) met INL and settling too, so the whole channel still converts at a low
supply and 85 C. No whole-channel bench ran at the crossed corners.

S3 plus S4 is the worst of 0.52, 0.80 and 1.08 V in the bench. S3 ties the common-mode plate to
the held output, which stays within about 0.17 V of vcm, so the 1.08 V figure is a bound. At
0.80 V S3 plus S4 is 0.16 to 1.14 kOhm at every corner run, and the sampler bench settles to
0.01 mV in 200 ns, so the hold loop itself still works.

No circuit was changed. The rows that miss stay in sweep/crossed.toml, so a fix can be shown by
`make crossed`. Directions for a fix, none of them tried: a larger S3 Cb traded against its
gate-drain voltage at ff_cold, g_s2s routed apart from g_s2f or shielded in the core, a wider
Mlift, and a lift that does not fall with the NMOS threshold at ff and 85 C.

### Notes on the benches

- The drivers bench's edge measures used fixed 0.2 and 1.8 V thresholds. At 1.62 V a boosted gate
  that stayed below 1.8 V voided the whole run, and a dip through 1.8 V read as a slow edge. The
  bench now takes its edges from 10 to 90 % of its supply.
- The stability bench holds the reset and CMFB gates at a fixed 2.45 V and the sampler gates at
  2.3 V, so its margins do not include the drivers' lower levels at 1.62 V (the reset switch at
  327 Ohm is not in the pm_dm and pm_cm figures). The architecture places the reset switch's
  pole-zero pair near crossover between 1 and 3 kOhm.
- The trim DAC's units draw 358 to 360 nA from its 1.16 uA bench reference, within the power
  budget's 0.4 uA for the DAC. Its logic rails bleed another 3.2 to 5.3 uA through the long
  res_high_po between them (circuits/trimdac.spice), which that budget line does not count.
- The drivers, boosters and bootstrap draw 20 to 32 uA. The power budget's 30 uA holds at typical,
  and tt_hot_hv_rclo reads 32.4 uA (doc/switches.md gives 32.9 uA at ff_hot with the schematic core).
- With cap low the integrator's 1 pC step is 563 mV, so each output moves 0.28 V from vcm, at the
  edge of the specification's 0.52 to 1.08 V. The locked ff_hot has the same Cf.

### CPU

CPU seconds of each run, from its status record in build/crossed/logs (one core a run).

| Bench | ss_cold_hv_rchi | ss_cold_lv_rclo | ss_hot_lv_rclo | ff_hot_lv_rchi | ff_hot_lv_rclo | ff_cold_hv_rchi | ff_hot_hv_rchi | tt_cold_lv_rchi | tt_cold_lv_rclo | tt_hot_hv_rchi | tt_hot_hv_rclo | Total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| integrator_block | 8 | 10 | 8 | 8 | 10 | 10 | 8 | 9 | 9 | 9 | 8 | 96 |
| biasgen_block | 3 | 3 | 2 | 2 | 3 | 3 | 3 | 3 | 3 | 4 | 3 | 32 |
| trimdac_block | 26 | 26 | 21 | 25 | 30 | 29 | 28 | 30 | 29 | 27 | 27 | 299 |
| drivers_block | 150 | 128 | 140 | 143 | 119 | 202 | 154 | 183 | 181 | 175 | 169 | 1,745 |
| sampler_block | 871 | 711 | 626 | 596 | 778 | 898 | 780 | 999 | 899 | not run | 951 | 8,110 |
| stb | 125 | 62 | 43 | 44 | 44 | 70 | 48 | 90 | 83 | 54 | 40 | 700 |
| noise | 21 | 14 | 12 | 14 | 16 | 17 | 17 | 18 | 18 | 15 | 16 | 178 |

The runs took 11,160 s of CPU in all.

Four scratch copies of the drivers deck, which the analysis above quotes, took another 461 s
(92, 103, 149 and 117 s). The wall time is not a figure of the sweep, because the runs shared
the machine with other work and ran one or two at a time.

Not run: the sampler bench at tt_hot_hv_rchi, because of its 600 to 1,000 s of CPU, and any
whole-channel bench other than stb and noise (ramp, trim, startup, power) at the crossed corners.
No mismatch samples ran.
