# OvalSense PPG channel

OvalSense is a charge-sampling photodiode receive channel for a wrist-worn PPG chip on SKY130. A
fully differential reset integrator collects the photocurrent of one LED pulse on 4 pF per side, a
bottom-plate sampler freezes the result on 4 pF per side, and in hold the sampler shares its charge
with the SAR ADC's 2 pF per side. One picocoulomb gives about +330 mV of held differential output at
500 kS/s. A 6-bit sign-magnitude trim DAC, gated with the LED pulse, cancels dark current and offset,
and a small sequencer turns the bench clock into the frame's phases.

The sampler opens its common-mode plate with a split switch, after "A 16-bit low-power SAR ADC with
110 dB spurious-free dynamic range" (Journal of University of Electronic Science and Technology of
China, 2024), section 2.1. A wide switch S2F opens first while a narrow switch S2S in series with a
res_high_po resistor R1 still holds the plate at vcm, so the charge of S2F drains through a
near-constant impedance. S2S then opens with little charge and sets the sampling instant.

```
            trim[5:0]                     vcm            ADC (bench)
               |                           |               2 pF/side
          +---------+   pd_p  +------------+--+   +--------------------+
 photo-   | trimdac |--+------| integrator    |---| sampler            |--- hold_p
 diode ===|  (gate) |--+------| OTA+SC CMFB   |---| S1 S2F S2S+R1 S3 S4|--- hold_n
 (bench)  +---------+   pd_n  | Cf, reset sw  |   | Cs 4 pF/side       |
               ^              +---------------+   +--------------------+
               |                 ^      ^                ^
  iref -> biasgen ---------------+      |                |
  clk  -> ppg_seq (logic) -> drivers ---+----------------+
```

## Results

Every figure below comes from one run of `make check` in a clean clone (`signoff run` on
signoff/ppgchannel.toml, verdict SIGNOFF OPEN, and on signoff/sampler.toml, verdict SIGNOFF PASS).
The whole-channel benches simulate the drawn sampler core's capacitance-only extraction with the
other blocks as schematics; the source column says so (extracted core) or names the schematic where
no drawn block takes part. Limits are the specification's, and rows that are not built yet stand in
[signoff/pending](signoff/pending) with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Held full scale, 0 to 1 pC at 500 kS/s (convert_tt, convert_all) | 313.3 to 353.3 mV at tt, 283.3 to 383.3 mV at every corner | 321.4 mV | 298.8 mV | 346.0 mV | extracted core | met |
| Held INL, endpoint fit (inl) | 0.1 % | 0.0012 % | 0.011 % | 0.0018 % | extracted core | met |
| Held error 200 ns after the hold edge (settle) | 0.5 mV | 0.0013 mV | 0.0001 mV | 0.024 mV | extracted core | met |
| Held INL of the sampler core alone (sampler_inl) | 0.1 % | 0.0003 % | 0.0007 % | 0.0003 % | extracted core | met |
| Held INL at 1 MS/s, 0.5 us and 2 uA (inl_1msps, stretch) | 0.1 % | 0.0011 % | | | extracted core | met |
| Differential phase margin, worst state (pm_dm) | 55 deg | 70.3 deg | 69.1 deg | 71.7 deg | extracted core | met |
| Common-mode phase margin, worst state (pm_cm) | 55 deg | 66.7 deg | 65.5 deg | 67.3 deg | extracted core | met |
| Output common-mode error 20 us after power-up (startup) | 10 mV | 0.83 mV | 3.63 mV | 1.13 mV | extracted core | met |
| Held offset after trim (offset_trimmed) | 3 mV | 0.39 mV | 0.65 mV | 0.04 mV | extracted core | met |
| Held offset after trim, 12 mismatch seeds at tt (offset_trimmed_mc) | 3 mV | 0.71 mV worst | | | extracted core | met |
| Trim range at the integrator output (trim_range) | 60 mV | 88.6 mV | 72.7 mV | 104.3 mV | extracted core | met |
| Held offset before trim, 20 nA dark current (offset_untrimmed, reported) | none | 7.77 mV | 7.21 mV | 8.37 mV | extracted core | reported |
| Held noise estimate (noise) | 150 uV | 87.5 uV | 77.2 uV | 100.8 uV | extracted core | met |
| Supply power, full scale at 500 kS/s (power) | 1.6 mW at tt | 0.537 mW | | | extracted core | met |
| Largest gate-source or gate-drain voltage (gate_stress, the project's own row) | 1.98 V | 1.799 V | 1.873 V | 1.961 V | extracted core | met |
| Model against transistors (model_agree), logic bench and flow rows | | | | | | not built, pending |

The noise figure is an estimate from .noise of each phase solved as a linear circuit, because ngspice
has no periodic noise analysis (ppgchannel/noisebench.py says what it leaves out). The photodiode's own
shot noise for 1 pC is reported apart, as the sensor's: 132 uV at tt (noise bench). The sampler core
alone (signoff/sampler.toml) has zero DRC errors in the kit's KLayout deck and in Magic's full rules
and matches its schematic in LVS; its split path's time constant is 21.8 ns at ss_cold against the
26.7 ns budget (sampler_ramp bench). The planted faults are caught: the cascode decoupling capacitor
left out fails pm_cm at every corner (18.3 to 22.6 deg), and a dummy capacitor joined to Cs_p fails
LVS. The corners beyond CI's three are in [doc/corners.md](doc/corners.md).

## Blocks

| Block | File | Contents |
|---|---|---|
| integrator | circuits/integrator.spice | NMOS-input folded-cascode OTA, SC CMFB, Cf = 4 pF MIM per side, boosted reset switches |
| biasgen | circuits/biasgen.spice | wide-swing cascode bias from the 10 uA iref, the CMFB reference from a replica, the DAC reference |
| trimdac | circuits/trimdac.spice | 31 units of 11.6 nA, sign-magnitude, gated with led, idle units steered to vcm; one unit cell and one group decoder cell |
| drivers | circuits/drivers.spice | break-before-make boosted gate drives from one booster cell, CMFB phases from clk, logic on rails inset from the supply |
| bootstrap | circuits/bootstrap.spice | S1's two bootstrapped gate drives and their phase buffer (schematic) |
| sampler | circuits/sampler.spice | the drawn core: S1, split S2F and S2S + R1 (two segments), S3, S4, Cs = 8 x 0.5 pF MIM per side; NMOS, MIM and poly only |
| ppg_channel | circuits/ppg_channel.spice | the top level, wiring only |
| ppg_seq | rtl/ppg_seq.sv | 50-tick frame sequencer with registered phase outputs |

Switch sizes, boosted levels and on-resistances are in [doc/switches.md](doc/switches.md).

The sampler core is drawn by layout/sampler.py (`make layout` writes build/gds/sampler.gds). Cs is
sixteen 0.5 pF MIM units in a 4 x 4 common-centroid array inside a ring of dummies, R1 of both sides
is interdigitated between dummy strips, and the two sides' switches are mirrored. Every whole-channel
bench simulates its capacitance-only extraction, and signoff/sampler.toml checks it alone (DRC in
KLayout and Magic, LVS, and the held INL of the extracted core).

![The drawn sampler core](doc/plots/sampler_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 10 uA reference current from the bench |
| vcm | input | 0.8 V common-mode reference, 100 Ohm source |
| pd_p, pd_n | inout | integrator inputs; photodiode cathode on pd_p, anode on pd_n |
| hold_p, hold_n | output | held sample, 0 to about +330 mV differential over 0 to 1 pC |
| trim5 to trim0 | input | static trim code; trim5 is the sign, trim4 to trim0 the magnitude |
| clk | input | 25 MHz for 500 kS/s, 50 MHz for 1 MS/s |
| rst_n | input | sequencer reset, active low |
| led, hold, adc_rst | output | LED window, sample valid, ADC load reset |

## Frame

One frame is 50 ticks. Each interval holds its first tick and not its last.

| Phase | Ticks | Switches |
|---|---|---|
| reset | 39 to 6 of the next frame | integrator reset closed, CMFB refreshed every tick |
| integrate | 7 to 32 | led asserted, DAC gate on |
| track | 0 to 38 | S1 closed to 38, S2S to 37, S2F to 35 |
| ADC reset | 36 to 38 | adc_rst asserted |
| hold | 39 to 49 | S3 and S4 closed |

## Building and testing

The test command is

    make check

It builds the sequencer for co-simulation (Icarus) and as kit cells (Yosys), writes the gate-stress
measures, draws the sampler core (build/gds/sampler.gds), runs the Python tests, then runs
`signoff run` on each configuration in signoff/. `make`
alone builds and runs the ramp bench at typical; `make bench BENCH=trim CORNER=ss_cold` runs one
bench at one corner (SAMPLES=12 adds the mismatch samples), `make blocks` runs the block benches,
which judge no row, at the three corners, `make layout-plot` redraws the layout picture, `make
corners` runs the corner sweep
outside CI and `make crossed` the block benches, stb and noise at crossed corners (both in
[doc/corners.md](doc/corners.md)), and `make plots` redraws doc/plots from a finished
run's ramp table at typical (it needs matplotlib, which the checks do not).

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45
with XSPICE and its shared library, Icarus Verilog, Yosys with read_slang, KLayout's Python module,
Magic and netgen (which signoff runs for DRC, LVS and extraction), and the SKY130 kit under
PDK_ROOT. The Python code needs numpy, scipy, pytest and klayout (requirements.txt). `signoff run` ends with
one verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

![Held transfer and INL at tt](doc/plots/held_transfer.png)
![A full-scale frame at tt](doc/plots/frame.png)

The two plots above were drawn from the ramp bench at 17 charge levels on the first landing's
schematic, before the bench was cut to 9 levels, the boosters were redesigned and the sampler core
was drawn; they have not been redrawn since.

## CI time

`make check` must finish within 30 minutes of wall time on 8 cores, and within CI's 120 minutes on a
2-core machine, which leaves about 13,000 s of CPU for the whole run. The first landing took
45 minutes on 8 cores and about 16,000 s of CPU. Since then the block benches have moved to
`make blocks`, the 1 MS/s stretch bench runs at tt alone (the corner sweep covers its other
corners), and the whole-channel benches run fewer frames. Each cut was checked at tt against the
bench before it, with `signoff sim signoff/ppgchannel.toml BENCH --corner tt` on the schematic, before the
boosters were redesigned and the sampler core was drawn.

| Bench | Frames before | Frames now | Cut | Largest change of a figure at tt |
|---|---|---|---|---|
| ramp | 19 | 10 | one warm-up frame, 9 charge levels | INL 0.0018005 to 0.0017483 %; every held level within 0.41 uV |
| fast (1 us frames) | 20 | 11 | two warm-up frames, 9 charge levels | INL 0.0017158 to 0.0016860 %; every held level within 0.27 uV |
| trim, corner | 11 | 9 | one warm-up frame | offset before trim 0.5 uV, after trim 0.1 uV, range unchanged |
| trim, mismatch sample | 9 | 7 | one warm-up frame | offset before trim 5 uV, after trim unchanged (samples 1 and 2) |
| power | 3 | 2 | one settling and one averaged frame | 0.51706 to 0.51625 mW |
| startup | 10.1 | 10.1 | none, the row needs 20 us | none (every printed figure equal to 7 digits) |

The 9 levels are every other level of the 17, and the INL bow is smooth, so the INL moves by less
than 0.0001 % of full scale. The first measured frame of the ramp bench follows a warm-up frame in
which the output common mode is still settling: it is 800.5 mV there against 798.3 mV in later
frames, which moves the held output by 0.4 uV. At 1 MS/s the common mode is 37 mV from its settled
level after one warm-up frame, so the fast bench keeps two. The trim bench had warmed up for three
frames, not the two that its option said.

The ramp, fast, startup and power decks now save only the vectors that they read. On a two-frame
copy of the ramp deck, run twice side by side, that took about 5 % off the CPU time. Two other
options were tried on the same copy and are not used: ngspice's bypass took 13 % off but moved the
held output by up to 75 uV, and the sparse solver was 7 % slower than KLU. On the start-up deck with the
present drivers, a 4 ns step limit in place of 1 ns took 614 s of CPU against 624 s at tt and moved
cm_err_mv from 0.83 to 0.41 mV, so the step stays.

### CPU table

The whole `make check` of the results above took 2,059 s (34.3 minutes) of wall time on an 8-core
machine, against the 30-minute aim. `signoff run signoff/ppgchannel.toml` took 1,660 s of it for
its benches and 44 s for its fault, and `signoff run signoff/sampler.toml` 344 s for its bench and
10 s for DRC, LVS, extraction and its fault. The bench runs took 13,430 s of CPU in all, printed by
`python3 scripts/cpu_table.py build/signoff/*/report.json` from that run. Each figure is a run's
time from the creation of its log to its last file, which is its CPU time because each run is one
single-threaded simulation and the machine ran at most eight at once.

| Bench | tt | ss_cold | ff_hot | Mismatch samples | Total |
|---|---|---|---|---|---|
| ramp | 597 | 659 | 705 | | 1,960 |
| fast | 545 | | | | 545 |
| startup | 646 | 564 | 657 | | 1,867 |
| trim | 585 | 565 | 591 | 5,679 (12 samples) | 7,420 |
| power | 514 | | | | 514 |
| stb | 34 | 52 | 25 | | 110 |
| noise | 9 | 10 | 9 | | 28 |
| sampler_ramp (signoff/sampler.toml) | 343 | 306 | 337 | | 986 |

What holds the run above 30 minutes:

- The drivers now make every boosted gate with a break-before-make booster cell and run their logic
  on inset rails, to keep every device within 1.98 V (doc/switches.md). The channel has 531 MOSFETs
  where it had 332, and a two-frame copy of the ramp deck took 204 s of CPU against 88 s before
  with about the same number of time points (13,900 against 13,300), so every whole-channel frame
  costs about 2.3 times what it did.
- The twelve trim mismatch samples are 5,679 s, 42 % of the CPU.
- The two configurations run one after the other, so the sampler core's three runs (about 340 s
  each) use three of the eight cores for the last six minutes.

On a 2-core machine the same CPU would take about 112 minutes, close to CI's 120-minute limit.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block |
| layout/ | the klayout.db script that draws the sampler core |
| rtl/ | the sequencer |
| benches/ | ngspice decks of the whole channel and of the sampler core, block benches (benches/blocks, `make blocks`), the co-simulation wrapper |
| ppgchannel/ | INL and settling measurement, trim search, noise combination, the trim and noise bench commands |
| scripts/ | netlist generators (sequencer cells, gate-stress measures), the layout picture, the CPU table |
| signoff/ | the two configurations, the equal copy of the locked limits, the pending list |
| sweep/ | the configurations of the corner sweep and the crossed corners, and their runner (`make corners`, `make crossed`) |
| tests/ | pytest cases; tests/cases holds inputs written for them, tests/faults the planted faults |
| doc/ | design review table, switch table, corner sweep, design failures |
