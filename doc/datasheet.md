# OvalSense PPG channel: datasheet

OvalSense is a charge-sampling receive channel for a photodiode on SKY130. It integrates the
photocurrent of one LED pulse on a fully differential reset integrator (Cf = 4 pF per side), samples
the result on a bottom-plate sampler (Cs = 4 pF per side) and shares it with the SAR ADC's 2 pF per
side in hold, so 1 pC of photocharge gives about +330 mV of held differential output at 500 kS/s. A
6-bit sign-magnitude trim DAC cancels dark current and offset. The sampler's common-mode plate is
released by a split switch: a wide switch S2F opens first while a narrow switch S2S in series with a
polysilicon resistor still holds the plate, and S2S then sets the sampling instant with little
charge of its own.

Ports, frame and blocks are in the [README](../README.md). The switch sizes and on-resistances are
in [switches.md](switches.md), the corners beyond the three of CI in [corners.md](corners.md), and the
model's records in [model_records.md](model_records.md).

## Conditions

Unless a row says otherwise, every figure below comes from one `.ci/run` (`make check`) in a clean
clone (commit a3440b0, `signoff run signoff/ppgchannel.toml` and `signoff run signoff/sampler.toml`), on
transistors, with the drawn sampler core's capacitance-only extraction and the other blocks as
schematics with estimated wire loads. The three corners are those of the specification:

| Corner | Process | vdd | Temperature | res and cap |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |

Min and max are the least and greatest of the three corners, and typ is tt. The bench feeds vcm
(0.8 V) through 100 Ohm, iref (10 uA) from an ideal bench source, the clock at 25 MHz through 50 Ohm
with 0.5 ns edges, and loads each held output with 2 pF that is reset to vcm each frame. The
photodiode is 4 pF with 20 nA of dark current, with 1 pF from each of its pins to ground for the
pad and its protection.

## Characteristics

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply voltage | | 1.62 | 1.80 | 1.98 | V | specification |
| Held full scale | 0 to 1 pC at 500 kS/s | 298.8 | 321.3 | 346.0 | mV | ramp |
| Held INL, endpoint fit [4] | 9 levels, % of held full scale | | 0.004 | 0.016 | % | ramp |
| Held error 200 ns after the hold edge [4] | worst level | | 0.001 | 0.001 | mV | ramp |
| Held INL at 1 MS/s [4] | 0.5 us pulses up to 2 uA, tt | | 0.004 | | % | fast |
| Held INL of the sampler core alone [4] | low-impedance source | | under 0.002 | under 0.002 | % | sampler_ramp |
| Differential phase margin | worst switch state, 4 pF photodiode | 66.9 | 67.5 | 68.4 | deg | stb |
| Common-mode phase margin | worst switch state, 4 pF photodiode | 63.9 | 65.1 | 65.7 | deg | stb |
| OTA DC gain | smallest over 0.52 to 1.08 V per output | 82.9 | 84.6 | 84.6 | dB | gain |
| OTA DC gain, 85 C and 1.62 V | the same, ss_hot and three crossings [5] | 76.3 | | | dB | stb |
| Output common-mode error | 20 us after the supply ramp | | 0.01 | 1.89 | mV | startup |
| Held offset before trim | LED dark, 20 nA dark current | 7.14 | 7.67 | 8.26 | mV | trim |
| Held offset after trim | LED dark, 20 nA dark current | | 0.38 | 0.88 | mV | trim |
| Held offset after trim, 12 mismatch seeds | tt | | | 0.80 | mV | trim |
| Held offset with the code of a trim at 27 C | code kept at ss_cold, ss_hot, ff_hot and five crossings [5] | | | 0.89 | mV | trim |
| Trim range at the integrator output | smaller end of the two | 79.0 | 96.8 | 114.7 | mV | trim |
| Trim range, iref 8 to 12 uA | ss_cold and ff_hot [5] | 63.0 | | 138.3 | mV | trim |
| Held noise, differential (estimate) [1] | .noise of each phase | 89.9 | 104.3 | 122.5 | uVrms | noise |
| Supply power | full scale at 500 kS/s, tt | | 0.561 | | mW | power |
| Largest gate-source or gate-drain voltage | any MOSFET that the IP sizes or drives, over the ramp frames | | 1.865 | 1.946 | V | ramp |
| Largest gate-source or gate-drain voltage from power-up | any MOSFET that the IP sizes or drives; supply, vcm and iref ramped from zero in 1 us, rst_n released 4 us later | | 1.794 | 1.946 [2] | V | startup |
| First held sample after rst_n rises | against the seventh frame, LED dark, the same power-up | | 0.0002 | 0.0005 | % of held full scale | startup |
| Model against transistors | largest held difference, 5 levels, tt, ss_cold and ff_hot [5] | | 0.026 | 0.038 | % | model |
| Dynamic range of the model | 1,024-point full-scale sine, tt | | 60.9 [3] | | dB | model |
| Sequencer setup slack | 20 ns clock, slow corner, 5 % derate | | 14.0 | | ns | flow |
| Sequencer hold slack | fast corner, 5 % derate | | 0.25 | | ns | flow |

The bench named in the last column is the one in signoff/ppgchannel.toml (sampler_ramp in
signoff/sampler.toml), in the `.ci/run` of a3440b0 unless a note names another run. The model's
figures come from the behavioural model with parameters that its bench measured at the same corner;
every other analog figure comes from transistors. The sequencer's testbench
counted no failed check and its reset test no unknown output, and the routed sequencer has no
routing violation.

[1] The noise figure is an estimate from .noise of each phase solved as a linear circuit, because
ngspice has no periodic noise analysis and its devices are silent in transient (doc/noise.md). It
carries the frozen reset charge through the charge gain a = C_sum/Cf (2.872 at tt) and takes the
OTA's noise as one source seen at the release and at the sample. The figure of earlier datasheets
(87.5 uV at tt, 100.8 uV at ff_hot) left out that charge gain. The photodiode's own shot noise for
1 pC (132 uV at tt) belongs to the sensor and is not counted in it.

[2] Within the 1.98 V of the project's row at every corner for this sequence. At ss_cold (a CMFB
refresh switch) and ff_hot (1.940 V, the bias generator while the supply ramps) it passes the
1.94 V that the plan asks over the sweep by 6 and 0.2 mV, which signoff/pending records. A
5 us ramp with rst_n 1 us later gave at most 1.949 V. A 20 ns ramp gave 1.994 V at ff_hot and
1.989 V at ff_cold on the drivers' rst_int receiver, past the row (Power-up). The sequencer's kit
cells are not counted (Pin requirements).

[3] Below the 62 dB stretch row, which gates nothing. The architecture's noise budget puts 62 dB at
93 uV of held noise, which needs a correlated double sample of the reset level.

[4] A ramp at tt with reltol = 1e-4 moves each level's INL by up to 4.2 uV, so INL is resolved to
about 0.0015 % of full scale and settling to about 1 uV, and these rows give them to that step
(corners.md, Resolution of the held value). The 0.016 % at ss_cold is two levels 29 and 48 uV off
the chord, and the same ramp with reltol = 1e-4 gives 0.0050 % there (scratch copy of the deck on
the circuits of bdc7be6).

[5] Records outside CI, on the extracted core with the other blocks as schematics: the stb bench on
69afe8b at ss_hot (76.6 dB) and at the 1.62 V, 85 C crossings (76.3 to 76.6 dB); `make corners` on
176b918 at ss_cold and ff_hot with iref at 8 and 12 uA, where the trimmed offset stays within
0.98 mV; `make trim27` on 176b918, which finds code 4 at tt and holds it at eight corners
(corners.md, Production trim records); and the model bench's transistor transfer at ss_cold and
ff_hot in `make corners` on d72c4fc (model_records.md).

## Pin requirements

The channel holds 40 pF of MIM from vcm to vss inside the integrator (35 to 45 pF over the cap
corners), so every switch that joins a node to vcm draws its charge from that capacitor first and
not from the reference's source. The vcm source must meet these requirements:

| Requirement | Value | Reason |
|---|---|---|
| Level | 0.8 V | common mode of the integrator, sampler and ADC load |
| Output impedance | at most 100 Ohm, stable into 35 to 45 pF | the benches' source; with 40 pF it refills the pin with a 4.4 ns time constant |
| Start-up | rises with vdd and is settled before rst_n rises | the CMFB and the boost reference take vcm as their reference |
| Largest single charge | 3.1 pC once, at the ADC load's first reset after power-up | the load's 2 x 2 pF still sit near 0 V; the pin then dips by at most about 80 mV (cap low) |
| Charge each frame | under 0.1 pC net, up to 0.77 pC per side at single edges of opposite sign | S2F, S2S, S4 and the ADC load's reset; the two sides cancel to first order |
| Steady current | 0.36 uA | the trim DAC's idle units, steered to vcm |

These figures come from the hand calculation in doc/failures/gate_stress.md and the start-up runs
named there (schematic blocks, extracted sampler core). Without the capacitor, the first reset of
the ADC load pulled vcm from 0.800 to 0.417 V at ss_cold, and the CMFB's refresh switches then saw
1.987 V across their oxide.

The sequencer is built from the kit's standard cells and runs on the supply as the kit delivers
them. Their internal nodes overshoot the rails at the edges, so the power bench reads up to 2.109 V
from gate to drain at tt on a floating PMOS stack node (seq_stress_v, doc/failures/gate_stress.md).
That is the cells' own design and not a level that the IP makes, so the gate-stress rows of this
datasheet hold every MOSFET that the IP sizes or drives and leave the kit's cells out.

## Power-up

The integrator is held in reset from power-up for as long as rst_n is low and clk runs, and the
first frame after rst_n is a valid sample. The figures above were taken with the supply, vcm and
iref ramped from zero in 1 us, clk running from the start of the ramp and rst_n released 4 us after
the ramp. Other sequences are recorded in corners.md (Power-up sequences, `make powerup` on the
circuits of bdc7be6); every one of them, too, clocks the channel from the start of the ramp, so no
figure here holds for a clk started only shortly before the release.

| Requirement | Value | Reason |
|---|---|---|
| rst_n | low for at least 2 us after vdd and vcm reach their levels, with clk running through those 2 us | the reset keeper on g_rst is clocked from clk; the boost reference settles about 1.5 us after a fast ramp at ss_cold before the reset gate is held; released 1 us after a 20 ns ramp, the first frame was 0.32 % of full scale off at ss_cold |
| Supply ramp | run with 1 us and 5 us ramps | a 20 ns ramp put 1.994 V across the drivers' rst_int receiver at ff_hot, past the gate-stress rows' 1.98 V |

## Typical curves

The curves below were drawn from the `make check` run of 3952115, before the drivers' redesign
and the vcm decoupling, and were not drawn again; the table above has the present figures.

### Held transfer and linearity

![Held transfer and INL at the three corners](plots/transfer_corners.png)

The ramp bench converts nine charge levels from 0 to 1 pC after one warm-up frame. The INL is the
endpoint fit in % of each corner's own held full scale. Its bow is smooth and below 0.02 % at every
corner, against the specification's 0.1 %.

### One full-scale frame

![Integrator output and held output over one 1 pC frame at tt](plots/frame.png)

The integrator's differential output falls by about 0.5 V over the 1 us pulse and is reset from
tick 39. The held output carries the previous frame's sample until the ADC load is reset to vcm at
tick 36, and the new sample from the hold edge at tick 39 for 400 ns.

### Loop gain

![Differential and common-mode loop gain of the worst switch state](plots/loop_gain.png)

The stability bench measures both loops by Tian's method in every switch state of the frame with
the photodiode's 4 pF. The plot shows the state with the least margin for each loop and corner.

### Noise

![Held-output noise terms at the three corners](plots/noise.png)

The bars are the frozen reset charge, the OTA's noise at the sample, the two taken together as one
source (sampled), the trim DAC, the hold loop and the ADC load reset, and the estimate is the root
sum of the last four. The reset and integrate bars overstate the sampled one alone, because their
slow noise cancels between the release and the sample.

### Trim

![Trim search at tt, and offsets over twelve mismatch seeds](plots/trim.png)

The search runs with the LED dark and 20 nA of dark current, one frame per bit after one warm-up
frame, and takes the DAC's direction from two codes.

| Trim record | ss_cold | ff_hot |
|---|---|---|
| Range with iref at 8 uA | 63.0 mV | 91.3 mV |
| Range with iref at 10 uA | 79.0 mV | 114.7 mV |
| Range with iref at 12 uA | 95.2 mV | 138.3 mV |
| Offset after a search at the corner, 8 / 10 / 12 uA | 0.29 / 0.30 / 0.98 mV | 0.88 / 0.88 / 0.03 mV |
| Offset with code 4, found at tt (27 C) | 0.30 mV | 0.89 mV |

The range follows the reference current, so a reference 20 % low still leaves 63 mV at ss_cold,
where Cf is largest. With the code found at 27 C the held offset is 0.13 mV at ss_hot and 0.05 to
0.85 mV at the five crossings of corners.md. The 10 uA rows are the `.ci/run` of a3440b0; the
others are `make corners` and `make trim27` on 176b918. The bench's dark current does not change
with temperature, whereas a real photodiode's grows.

### Split switch

![Split switch against a single switch on the extracted core](plots/split_switch.png)

The split records (`make split-records`, sweep/split.toml) run the drawn core alone with its drivers
and S1 bootstraps, over a warm-up frame and three levels (0, half and full scale), once with S2S as
designed and once with S2S's gate tied to g_s2f, so that the plate is released at S2F's edge with
S2F's charge on it. On this symmetric bench the injection is common mode and mostly cancels between
the sides. The split acts on what is left:

| Figure | Switch | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Common-mode plate step after release, zero charge | split | -0.39 mV | -0.33 mV | -0.42 mV |
| | tied | -2.63 mV | -2.12 mV | -2.97 mV |
| Held INL of the core, three levels | split | 0.0008 % | 0.0014 % | 0.0006 % |
| | tied | 0.0072 % | 0.0066 % | 0.0079 % |

Over eight fixed mismatch seeds at tt the core's INL is 0.0007 to 0.0009 % with the split switch and
0.0072 % with S2S tied, and the held offset at zero charge spreads by 10.1 uV and 11.8 uV (standard
deviation). The plate's step with S2S tied is about 40 % larger at ff_hot than at ss_cold, and it
moves by 0.08 mV between the sides at full scale, which is where the single switch's INL comes
from.

### Model against transistors

![Model and transistor transfer at tt](plots/model_agreement.png)

The model (ppgchannel/model.py) takes every parameter from the model bench's own block decks at
the same corner: the OTA's gain over the swing, Cf and the feedback factor from the integrator with
its bias, Cs, Cp and a cubic injection term from the drawn core with its drivers, and the noise terms
from the noise decks. It then runs what CI cannot afford on transistors: the 1 MS/s transfer, the
dynamic range of a 1,024-point full-scale sine, and the records of
[model_records.md](model_records.md). The dark charge is counted over the window from the reset
release to the sampling instant less the dark lag, about 41 ns at tt, by which the voltage across Cs
trails the dark current (a dark deck of the integrator with the sampler tracking). Against a
six-frame whole-channel transfer it agrees within 0.026 % of held full scale at tt (`.ci/run` of
a3440b0), 0.027 % at ss_cold and 0.038 % at ff_hot (`make corners` on d72c4fc), against the
specification's 0.15 % at tt. The model reads about 20 uV high at zero charge and 0.09 to 0.13 mV
high at 1 pC, so what is left is mostly in the held span.

### Drawn sampler core

![The drawn sampler core](plots/sampler_layout.png)

The core holds Cs as sixteen 0.5 pF MIM units in a 4 x 4 common-centroid array in a ring of dummies,
R1 of both sides interdigitated between dummy strips, and the two sides' switches mirrored. It has
zero DRC errors in the kit's KLayout deck and in Magic's full rules, and matches its schematic in
LVS (signoff/sampler.toml).

## What this datasheet does not cover

- Only the sampler core is drawn. The integrator, bias generator, trim DAC, drivers and S1
  bootstraps are schematics with estimated wire loads.
- The drivers meet their own budgets at the three corners and at ten of the eleven crossings of
  process, supply, temperature and passives; at ss, 1.98 V, -20 C with high passives one CMFB gate
  rises in 2.67 ns against 2 ns (switches.md). The whole channel meets every row at five of those
  crossings (corners.md) on fd42cf7. Those ramp and start-up runs came before the OTA's cascode
  change and were not repeated. The stb bench was rerun at all eleven crossings on 69afe8b (76.3 dB
  of OTA gain or more, phase margins of at least 64.2 deg) and the noise bench at five of them
  (at most 122.1 uV).
- The 1 MS/s stretch row runs on transistors at tt in CI and at the other four corners in the
  corner sweep. The model carries no settling term, so its 1 MS/s records differ from those at
  500 kS/s only by the shorter dark window.
- Mismatch runs are the twelve fixed seeds of the trim search and the eight of the split records,
  both at tt. No skewed process corners (sf, fs) were run.
- Power is simulated at tt alone, with the sequencer as kit cells from synthesis.
- The noise figures are estimates from .noise, as said above, and the model's dynamic range draws
  that estimate as white noise.
