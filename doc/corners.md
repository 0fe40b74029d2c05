# Corner sweep

CI judges the channel at tt, ss_cold and ff_hot (signoff/ppgchannel.toml). The corner sweep adds
the two remaining combinations of process, supply and temperature, and runs the 1 MS/s stretch bench
at the corners that CI leaves out. It is a configuration of its own, sweep/ppgchannel_sweep.toml,
outside signoff/, so CI never runs it. Its benches are the decks and commands of
signoff/ppgchannel.toml, except that the ramp and fast decks measure 17 charge levels instead of 9.
Its rows only report figures, so each figure below is held against the specification's limit here.
The sweep simulates the sampler's schematic. Once the core is drawn, the sweep needs the same layout
entry as signoff/ppgchannel.toml to simulate the extracted core.

| Corner | Process | vdd (V) | Temperature (C) | res and cap | Benches |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 85 | high | ramp, fast, stb, noise, startup, trim |
| ff_cold | ff | 1.98 | -20 | low | ramp, fast, stb, noise, startup, trim |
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

The whole sweep is 14 runs. Scaled from the single-bench CPU times at tt in the README, it costs
about 3,300 s of CPU (the ramp runs about 470 s each and the fast runs about 360 s), so about
15 minutes with JOBS=4. The slow corners may take longer than tt.

## Figures

The whole sweep has not been run yet, because the boosters, the OTA's swing at ss_hot and the drawn
sampler core are still changing. Each figure below names its run:

- (a) `signoff sim` of each bench at ss_hot and ff_cold on the landed main before the benches were
  shortened (ramp at 17 levels after two warm-up frames), schematic.
- (b) `make corners CORNER_RUNS="stb.ss_hot stb.ff_cold" JOBS=2`, schematic, on the tree of this
  note (7 s and 9 s of CPU).

| Figure (bench) | Specification's limit | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Held full scale (ramp) | 283.3 to 383.3 mV | 303.8 mV (a) | 355.1 mV (a) | | |
| Held INL (ramp) | 0.1 % | 0.015 % (a) | 0.0013 % (a) | | |
| Held error 200 ns after the hold edge (ramp) | 0.5 mV | 0.0007 mV (a) | 0.0025 mV (a) | | |
| Largest gate-source or gate-drain voltage (ramp) | 1.98 V (the project's row) | 2.17 V (a), missed | 2.62 V (a), missed | | |
| Held INL at 1 MS/s (fast, stretch) | 0.1 % | not run | not run | not run | not run |
| Differential phase margin (stb) | 55 deg | 72.5 deg (b) | 74.0 deg (b) | | |
| Common-mode phase margin (stb) | 55 deg | 68.6 deg (b) | 68.9 deg (b) | | |
| Open-loop gain at mid swing (stb) | none (75 dB in the linearity budget) | 78.2 dB (b) | 82.8 dB (b) | | |
| Open-loop gain at the ends of the swing (stb) | none (75 dB in the linearity budget) | 58.6 dB (b) | 81.0 dB (b) | | |
| Tail saturation margin (stb) | none | 155 mV (b) | 143 mV (b) | | |
| Noise estimate (noise) | 150 uV | 93.8 uV (a) | 79.8 uV (a) | | |
| Output common-mode error 20 us after power-up (startup) | 10 mV | 4.5 mV (a) | 0.028 mV (a), see below | | |
| Held offset after trim (trim) | 3 mV | 0.55 mV (a) | not run | | |
| Trim range (trim) | 60 mV | 76.4 mV (a) | not run | | |

Empty cells are benches that the sweep does not run at that corner. Every figure from (a) must be
run again once the circuits settle, with the shortened benches, and then replaced here by the
output of `make corners`.

## Failures

- Start-up at ff_cold (a): the bench printed 0.028 mV and signoff refused the figure as not measured,
  because a figure that far below a lone limit looks like a missing unit prefix. The figure is real,
  and the startup bench now lists cm_err_mv in as_printed in both configurations.
- Gate stress (a): 2.17 V at ss_hot and 2.62 V at ff_cold, past the project's 1.98 V row, in the
  drivers' boosters as at the CI corners. The row stands in signoff/pending.
- Open-loop gain at the ends of the output swing at ss_hot (b): 58.6 dB, against the 75 dB that the
  linearity budget assumes (78.2 dB at mid swing). No row holds this figure yet.
