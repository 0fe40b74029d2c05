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
| ss_cold | ss | 1.62 | -20 | high | fast |
| ff_hot | ff | 1.98 | 85 | low | fast |

## Running it

    make corners JOBS=4

Each bench runs at one corner on one core, with `signoff sim sweep/ppgchannel_sweep.toml BENCH
--corner CORNER --samples 0`, and JOBS runs go at once (2 by default). Every run writes its own
folder, build/corners/BENCH.CORNER, with signoff's spec/table.md and spec/values.csv. Its log and a
record of its exit status and CPU time go to build/corners/logs. A run that fails is recorded and
the others go on. The last step, sweep/corners.py, gathers every run's figures into
build/corners/table.md and fails if any run failed or left no figures. CORNER_RUNS picks a subset,
for example `make corners CORNER_RUNS="stb.ss_hot stb.ff_cold"`.

The model bench joined the sweep after the run recorded below, so the sweep is now 16 runs. The
14 runs without it took 10,170 s of CPU and 34 minutes of wall time with JOBS=7 on an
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
