# OvalSense PPG channel

OvalSense is a charge-sampling photodiode receive channel for a wrist-worn PPG chip on SKY130. A
fully differential reset integrator collects the photocurrent of one LED pulse on 4 pF per side, a
bottom-plate sampler freezes the result on 4 pF per side, and in hold the sampler shares its charge
with the SAR ADC's 2 pF per side. One picocoulomb gives about +330 mV of held differential output at
500 kS/s. A 6-bit sign-magnitude trim DAC, gated with the LED pulse, cancels dark current and offset,
and a small sequencer turns the bench clock into the frame's phases.

## Quick start

The machine needs ngspice, Icarus Verilog, Yosys, the OpenROAD flow ($FLOW_HOME), the SKY130 kit
($PDK_ROOT), Python 3 with pip, and `signoff`, the sign-off command of this project's machines, which
judges every bench and row (only its last line SIGNOFF PASS is a sign-off). The Python packages of
requirements.txt are installed by both commands below.

    make          # set-up, then the ramp bench at tt: held full scale, INL, settling, gate stress
    make check    # set-up, the Python tests and signoff run on every configuration (what CI runs)

`make` prints a line as each stage starts and ends with the ramp's four rows; the bench's own log
goes to build/logs/ramp_tt.log. It took 10.4 minutes on a fresh clone (625 s of wall time, 592 s of CPU, with other simulations
beside it). `make check` took 8.7 minutes on 8 cores (section CI time below). `make bench BENCH=trim CORNER=ss_cold` runs one bench at one corner.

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

Every figure below comes from one run of `.ci/run` (which runs `make check`) in a clean clone of
commit a3440b0 with HOME empty, unless the row names another run. Both configurations ended with
SIGNOFF PASS: signoff/ppgchannel.toml with every row met and its three faults caught, and
signoff/sampler.toml with DRC, LVS, extraction, sampler_inl and its layout fault. The later commits
change documents and records, not circuits or benches. The whole-channel benches
simulate the drawn sampler core's capacitance-only extraction with the other blocks as schematics;
the source column says so (extracted core), names the schematic where no drawn block takes part,
or names the model. Limits are the specification's. The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives the same figures as min, typ and max with the main
curves. What is still open stands in [signoff/pending](signoff/pending) with its reason, and `make
check` prints that list at its end.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Held full scale, 0 to 1 pC at 500 kS/s (convert_tt, convert_all) | 313.3 to 353.3 mV at tt, 283.3 to 383.3 mV at every corner | 321.3 mV | 298.8 mV | 346.0 mV | extracted core | met |
| Held INL, endpoint fit (inl) [2] | 0.1 % | 0.004 % | 0.016 % | 0.008 % | extracted core | met |
| Held error 200 ns after the hold edge (settle) [2] | 0.5 mV | 0.001 mV | 0.001 mV | 0.001 mV | extracted core | met |
| Held INL of the sampler core alone (sampler_inl) [2] | 0.1 % | under 0.002 % | under 0.002 % | under 0.002 % | extracted core | met |
| Held INL at 1 MS/s, 0.5 us and 2 uA (inl_1msps, stretch) [2] | 0.1 % | 0.004 % | | | extracted core | met |
| Differential phase margin, worst state (pm_dm) | 55 deg | 67.5 deg | 66.9 deg | 68.4 deg | extracted core | met |
| Common-mode phase margin, worst state (pm_cm) | 55 deg | 65.1 deg | 63.9 deg | 65.7 deg | extracted core | met |
| Output common-mode error 20 us after power-up (startup) | 10 mV | 0.01 mV | 1.89 mV | 1.22 mV | extracted core | met |
| Held offset after trim (offset_trimmed) | 3 mV | 0.38 mV | 0.30 mV | 0.88 mV | extracted core | met |
| Held offset after trim, 12 mismatch seeds at tt (offset_trimmed_mc) | 3 mV | 0.80 mV worst | | | extracted core | met |
| Trim range at the integrator output (trim_range) | 60 mV | 96.8 mV | 79.0 mV | 114.7 mV | extracted core | met |
| Held offset before trim, 20 nA dark current (offset_untrimmed, reported) | none | 7.67 mV | 7.14 mV | 8.26 mV | extracted core | reported |
| Held noise estimate (noise) | 150 uV | 104.3 uV | 89.9 uV | 122.5 uV | extracted core | met [1] |
| Supply power, full scale at 500 kS/s (power) | 1.6 mW at tt | 0.561 mW | | | extracted core | met |
| Largest gate-source or gate-drain voltage over the ramp frames (gate_stress, the project's own row) | 1.98 V | 1.865 V | 1.946 V | 1.914 V | extracted core | met [3] |
| The same from power-up: supply, vcm and iref ramped from zero in 1 us, rst_n released 4 us later (gate_stress_startup, the project's own row) | 1.98 V | 1.794 V | 1.946 V | 1.940 V | extracted core | met [3] |
| First held sample after rst_n rises against the seventh frame, LED dark, same sequence (first_frame, the project's own row) | 0.1 % of held full scale | 0.0002 % | 0.0005 % | 0.0005 % | extracted core | met |
| OTA DC gain, smallest over the swing (ota_gain, the project's own row) | 75 dB | 84.6 dB | 82.9 dB | 83.0 dB | schematic (gain bench) | met |
| Model against transistors, largest held difference (model_agree) | 0.15 % at tt | 0.026 % | | | model and extracted core | met |
| Model dynamic range, full-scale sine (model_dr, stretch) | 62 dB at tt | 60.94 dB | | | model | missed (stretch) |
| Sequencer testbench failures and reset-test unknowns (logic_bench, logic_reset) | 0 | 0 and 0 | | | RTL in Icarus | met |
| Sequencer routing violations (flow_drc) | 0 | 0 | | | OpenROAD flow, sky130hd | met |
| Sequencer setup and hold slack, slow corner, 5 % derate (flow_setup_slow, flow_hold_slow) | 0 ns | 14.00 and 0.56 ns | | | OpenROAD flow, sky130hd | met |
| Sequencer setup and hold slack, fast corner, 5 % derate (flow_setup_fast, flow_hold_fast) | 0 ns | 15.36 and 0.25 ns | | | OpenROAD flow, sky130hd | met |

[1] The noise figure is an estimate from .noise of each phase solved as a linear circuit, because
ngspice has no periodic noise analysis ([doc/noise.md](doc/noise.md) derives its terms and says
what it leaves out). When the reset switch opens, the summing nodes' noise is frozen as charge and
lands on Cf, so it reaches the output through the charge gain a = C_sum/Cf, 2.872 at tt and 3.231
at ff_hot, which the bench measures with an AC probe and with a step released from reset. The
photodiode's own shot noise for 1 pC is reported apart, as the sensor's: 132 uV at tt.

[2] A ramp at tt with reltol = 1e-4 against the default moves each held level by 1 to 63 uV,
almost in proportion to the charge, and each level's INL by up to 4.2 uV. INL is therefore
resolved to about 5 uV (0.0015 % of full scale) and settling to about 1 uV, and the table gives
them to that step (doc/corners.md, Resolution of the held value). The printed figures were
0.00424, 0.01609 and 0.00778 % of INL, 0.0013, 0.0010 and 0.0011 mV of settling, 0.0003 to
0.0008 % for the sampler core and 0.0044 % at 1 MS/s. The ss_cold INL is two levels, 0.75 and
0.875 pC, 29 and 48 uV off the chord. The same ramp with reltol = 1e-4 (a scratch copy of the deck
on the circuits of bdc7be6) moves them by -24 and -47 uV and gives 0.0050 %, and the landed
drivers gave 0.0045 % at the default tolerance, so the 0.016 % is the time-step sequence's.

[3] The project's rows hold 1.98 V at the three corners, the start-up row with its bench's own
sequence. The plan asks 1.94 V over the sweep and the crossings. The ramp and start-up at ss_cold
(1.946 V, a CMFB refresh switch) pass it by a few millivolts, as do the start-up at ff_cold (1.954 V
in the bias generator while the supply ramps, on bdc7be6) and the ramp at ff_cold before the OTA's
cascode change (1.950 V on the S1 bootstrap, make corners on fd42cf7, not rerun since);
signoff/pending lists them. `make powerup` runs other sequences (doc/corners.md, Power-up
sequences). A 20 ns supply ramp puts 1.994 V across the drivers' rst_int receiver at ff_hot, past
the rows' 1.98 V, while the drivers' logic rail trails the supply; the landed drivers before the
keeper gave the same, and signoff/pending lists it.

The switch drivers were redesigned. Every booster charges its capacitor from one boost reference,
vreg, regulated from vcm to about 1.3 V, and lifts its bottom plate to vreg through a PMOS, so a
boosted gate settles near 2.0 to 2.25 V whatever the supply, the temperature or the NMOS
threshold. The booster is one 12-MOSFET cell instanced seven times, and the drivers block has 137
MOSFETs with the reset keeper below, against 217 before the redesign. On the extracted core the drivers bench meets every budget of
[doc/switches.md](doc/switches.md) at the three corners and at ten of the eleven crossings of
sweep/crossed.toml (reset switch at most 159 Ohm, S3 plus S4 at most 2.11 kOhm on bdc7be6, g_s2s dipping
108 mV when S2F opens against 0.26 V before). At ss_cold_hv_rchi one CMFB gate rises in 2.55 ns
against the 2 ns budget, which stays open in signoff/pending with three recorded attempts.

A booster lifts its gate only on an edge of its enable, and the sequencer asserts rst_int from
power-up on and for as long as rst_n is low. A keeper on the reset gate g_rst, a cross-coupled
charge pump clocked from clk with its top plates charged to vcm and lifted by vreg, therefore holds
g_rst near vcm + vreg (about 2.05 V) whenever rst_int is asserted outside hold and clk runs. The
integrator is held in reset from power-up while clk runs, and the first frame after rst_n is a valid
sample (first_frame). The keeper stands still while the integrator integrates and rests in hold, so
it puts no edge on vcm while the ADC samples, and it adds about 5 % to a frame's CPU
(doc/switches.md). The boost reference settles about 1.5 us after a fast supply ramp at ss_cold, so
rst_n must stay low for at least 2 us after vdd and vcm are up, with clk running through those 2 us
(doc/corners.md, Power-up sequences).

The integrator now holds 40 pF of MIM decoupling on vcm. The ADC load's first reset after power-up,
with the held nodes still near 0 V, had dumped about 3.1 pC into vcm's 100 Ohm source and pulled
vcm down to 0.417 V at ss_cold, which put 1.987 V across a CMFB refresh switch. With the
capacitor vcm falls to 0.749 V there (doc/failures/gate_stress.md), and the datasheet states what
the vcm pin needs of its source. The power deck measures the sequencer's kit cells too (2.109 V at
tt, seq_stress_v); they run on the supply as the kit delivers them, so no gate-stress row holds
them.

The ramp, trim and start-up benches also ran at five crossings of process, supply, temperature
and passives (ss_cold_lv_rclo, tt_cold_lv_rclo, ss_hot_lv_rclo, ff_hot_lv_rclo, ff_hot_lv_rchi),
with stb and noise: every row of the specification was met there on fd42cf7, with the gate stress
within 1.94 V in the ramp and from power-up ([doc/corners.md](doc/corners.md)). Those ramp runs
came before the OTA's cascode change and were not repeated. The start-up bench ran again at the five
crossings with the keeper (bdc7be6): first_frame at most 0.0006 % and gate stress at most 1.923 V.

The OTA's smallest gain over the 0.52 to 1.08 V swing is back above the budget's 75 dB where the
quieter sources and sinks had taken the cascodes' headroom: 76.6 dB at ss_hot and 76.3 to 76.6 dB
at the three 1.62 V, 85 C crossings (stb bench on 69afe8b), from 71.3 to 71.9 dB. The PMOS cascodes
are 210/1.75 um, the NMOS cascodes 80/2 um and the fixed sources 8/3 um fingers, the bias replicas
follow, and the PMOS cascode bias branch runs at 10 uA so that the larger gates settle at power-up
(doc/failures/integrator.md). It cost noise and margin, both still inside their budgets: 122.5 uV at
ff_hot against 125 uV, and phase margins of at least 63.9 deg. The gain deck sets node sets at its
swing points, because its solver latched both swing ends at ss_cold after a change elsewhere in the
netlist.

The model's agreement with the transistors is 0.026 % at tt, against 0.115 % before. The model had
counted the dark charge over the whole 31-tick window, while the voltage across Cs trails the dark
current by about 41 ns at the sampling instant (the integrate loop's lag of a ramp, the reset's
residue and the S2S path). The model bench now measures that lag at each corner on a dark deck of
the integrator released from reset with the sampler tracking (benches/model/dark.cir,
doc/failures/model.md). `make corners` runs the transistor transfer at ss_cold and ff_hot too,
where the model agrees within 0.027 % and 0.038 % ([doc/model_records.md](doc/model_records.md)).

Two production records are new ([doc/corners.md](doc/corners.md), Production trim records). With
the bench's iref 20 % low and high at ss_cold and ff_hot, the trim range first fell to 58.3 mV at
ss_cold with 8 uA. The DAC's reference now has 92 units instead of 100 (12.6 nA a unit), and the
range is 63.0 to 138.3 mV over those four corners, with every trimmed offset within 0.98 mV and the
noise and start-up rows met at 12 uA (`make corners`). A trim code found at tt and kept holds the
offset within 0.89 mV at ss_cold, ss_hot, ff_hot and the five crossings (`make trim27`).

The sampler core alone (signoff/sampler.toml) has zero DRC errors in the kit's KLayout deck and in
Magic's full rules and matches its schematic in LVS; its split path's time constant is 21.0 ns at
ss_cold against the 26.7 ns budget (sampler_ramp bench). The four planted faults are caught in the
same run: Cf drawn at about 2 pF fails the noise row, the integrator's NMOS cascodes at 0.15 um fail
ota_gain, S2S and S2F's last ticks swapped in the sequencer fail logic_bench, and a dummy capacitor
joined to Cs_p fails LVS. The earlier circuit fault, the cascode decoupling capacitor left out,
leaves 55.3 deg of common-mode margin at ss_cold, which the 55 deg row does not fail; it stays in
tests/faults as a listed miss.

## Blocks

| Block | File | Contents |
|---|---|---|
| integrator | circuits/integrator.spice | NMOS-input folded-cascode OTA with low-gm sources and sinks, SC CMFB, Cf = 4 pF MIM per side, 2.6 pF across the outputs, boosted reset switches, 40 pF of MIM decoupling on vcm |
| biasgen | circuits/biasgen.spice | wide-swing cascode bias from the 10 uA iref, cascode gates set over triode stacks of source and sink fingers, the CMFB reference from a replica, the DAC reference |
| trimdac | circuits/trimdac.spice | 31 units of 12.6 nA from 92 reference units, sign-magnitude, gated with led, idle units steered to vcm; one unit cell and one group decoder cell |
| drivers | circuits/drivers.spice | a boost reference vreg regulated from vcm (about 1.3 V), seven instances of one 12-MOSFET booster cell that lifts its capacitor from vreg, a clocked keeper that holds g_rst while rst_int is asserted, non-overlapping CMFB phases from clk, logic on rails inset from the supply |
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
| rst_n | input | sequencer reset, active low; held low for at least 2 us after vdd and vcm are up, with clk running through those 2 us (the reset keeper is clocked from clk) |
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

## Sequencer testbench and flow

The sequencer's testbench (tests/logic/ppg_seq_tb.sv) compares all seven outputs at every tick with a
table of each output's level over the 50 ticks of the frame. The table is typed from the frame table
above, not taken from the RTL's window function. Over nine frames the testbench passes through a
power-up reset, a reset asserted in the LED window and held for 57 ticks, a one-tick reset in hold and
a reset between the S2S and S1 edges, and it checks that while rst_n is low only the integrator reset
is asserted. It counts a failure for every output that differs and for every tick of the frame that
was checked fewer than twice. The reset test (tests/logic/ppg_seq_reset_tb.sv) holds rst_n low from
time zero with the clock unknown for its first period, then counts the outputs that are x or z one
clock later and at every tick of the frame after the release.

The flow runs the stock OpenROAD-flow-scripts from $FLOW_HOME on sky130hd with flow/config.mk and
flow/constraint.sdc, in a work folder that is made afresh (build/flow, or the bench's own folder). We
use these settings:

- a 20 ns clock, 4 ns input and output budgets, a 10 fF load on each output
- derates of 0.95 early and 1.05 late on cells and nets
- CORNERS = slow fast, with sky130_fd_sc_hd__ss_100C_1v60 as the slow Liberty and
  sky130_fd_sc_hd__ff_n40C_1v95 as the fast one, which lie beyond the channel's 1.62 to 1.98 V and
  -20 to 85 C
- a 60 x 60 um die, so that the stock power grid's met4 and met5 straps cross the core

Synthesis maps to the platform's typical Liberty through read_slang. flow/corner_slack.tcl runs after
the final report, on the flow's extracted parasitics, and writes the worst setup and hold slack of
each corner. The bench checks that the worst of the two corners equals the flow's own worst slack,
and that the router's violation report agrees with its metric. drc_violations counts the router's
violations and the nets that break the antenna rule.

| Row | Figure | Limit | Result |
|---|---|---|---|
| logic_bench | failures | 0 | 0 (3,647 checks) |
| logic_reset | reset_unknowns | 0 | 0 (51 checks) |
| flow_drc | drc_violations | 0 | 0 |
| flow_setup_slow | setup_slack_slow_ns | 0 ns | 13.996 ns |
| flow_hold_slow | hold_slack_slow_ns | 0 ns | 0.564 ns |
| flow_setup_fast | setup_slack_fast_ns | 0 ns | 15.356 ns |
| flow_hold_fast | hold_slack_fast_ns | 0 ns | 0.248 ns |

These figures come from `signoff sim signoff/ppgchannel.toml logic --corner tt --samples 0` and the
same for flow, on RTL and on the flow's routed netlist, not from a run of `make check`. The logic bench
took 2 s and the flow 154 s of CPU on one thread (flow_cpu_s, which the bench prints). The planted
logic fault (tests/faults/split_switch_edges_swapped.patch) was applied to a copy of the project, where
the logic bench counted 36 failures, at ticks 35 and 36 of every frame.

`make logic` runs the testbench and the reset test in build/logic, and `make flow` runs the flow in
build/flow.

## Model

ppgchannel/model.py holds the channel as equations. Photocharge Q taken from pd_p moves the
integrator's differential output by -2Q/Cf, less the charge that the summing nodes keep: Cf vo +
(Cf/beta) vi = -2Q, with vi the integral of 1/A(v) over the output's path, so to first order the
step is -2Q/Cf (1 - 1/(A(v) beta)). 1/A(v) is an even polynomial fitted to the OTA's DC gain at five
points of the output swing. Dark current adds its charge over the 31 ticks from reset release to
the sampling instant, and the trim DAC its units over the 25 ticks of its gate. The sampler takes
-Cs/(Cs + CL + Cp) of the output and adds its injection, a cubic in the held voltage. beta is
Cf/(Cf + C_sum) = 1/(1 + a), with a = C_sum/Cf the charge gain from the summing nodes to the output.
The reset release leaves (1 + a) x + y on the summing nodes' islands (x and y are the summing nodes'
and the outputs' noise in reset), and the OTA's noise reaches both that charge and the sample 31
ticks later, with opposite signs, so the model weights the reset and integrate spectra as one source
through |(1 + a) - a exp(-j 2 pi f T)|^2. That term (sampled), the hold loop, the ADC reset and
the DAC add as a root sum. A parameter that is missing, not finite or of the wrong sign stops the model.

The model bench (`python3 -m ppgchannel.modelbench`, bench `model`) measures every parameter at the
corner that signoff gives, with decks that it composes from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
the bodies in benches/model and benches/noise:

| Parameter | Deck | How |
|---|---|---|
| A(v) at -0.56, -0.28, 0, 0.28 and 0.56 V differential | benches/model/gain.cir | integrator, bias generator and trim DAC, outputs held apart by 10 GH paths with series sources; closed-loop vo/vi at 1 Hz |
| Cf | gain.cir | closed-loop charge gain at 100 Hz, with the loop-gain term taken off |
| a, and beta = 1/(1 + a) | benches/noise/integrate.cir | AC current into the outputs at 100 kHz: the outputs move by 1 + a times the summing nodes |
| DAC unit current | gain.cir | code 31 into a vcm-level source, divided by 31 |
| Cs and Cp (CL is the bench's 2 pF) | benches/noise/hold.cir | the held node's gains from vcm and from the load's far plate |
| injection c0 to c3 | benches/model/sampler.cir | drawn core with the drivers and S1 bootstraps, five levels of 0 to -0.5 V from a 10 Ohm source, 16-tick frames; held value less -Cs/(Cs + CL + Cp) times the input, fitted as a cubic in the held value |
| noise spectra and terms | benches/noise | the reset deck's spectra of the summing nodes, the outputs and their sum, the integrate deck's spectrum across Cs, and the DAC, hold and ADC reset terms of the noise bench's estimate; Cs sampling, 2kT/Cs carried to the held node, is printed as a part of the integrate term |

At tt the bench also runs the whole channel (benches/model/channel.cir, the ramp bench's channel at
five levels of 0 to 1 pC after one warm-up frame) and compares absolute held values, offset
included. agree_pct is the largest difference over the five levels in % of 333.3 mV. The transfer
costs several frames of CPU, so it runs only at the corners of --transfer-corners: tt, the only
corner where model_agree is judged, in `signoff run`, and ss_cold and ff_hot in the corner sweep.
The bench prints every parameter, the model's INL at 500 kS/s and 1 MS/s, and dr_db, and writes the
parameters with their units and sources to model_params.json in its run folder. `make
model-records` runs the model with those files at five corners, sets it against the transistor
transfer at tt, ss_cold and ff_hot, and writes [doc/model_records.md](doc/model_records.md).

The project's row ota_gain holds the smallest OTA gain over the swing to the budget's 75 dB at every
corner. Its figure comes from bench `gain`, which runs the model bench's gain deck alone
(`python3 -m ppgchannel.modelbench --gain-only`, about 30 to 60 s a corner), so the model bench
itself runs only at tt in `signoff run`, where its rows are judged.

The tt column below comes from the model bench in the `.ci/run` of 66c8df2, and the ss_cold and
ff_hot columns from `make corners CORNER_RUNS="model.ss_cold model.ff_hot model.ss_hot
model.ff_cold"` on d72c4fc (sweep/ppgchannel_sweep.toml, which runs the same bench and also the
transistor transfer at ss_cold and ff_hot), with the extracted sampler core and the other blocks as
schematics. CPU at the two corners is the user and system time that sweep/corners.py records; the
tt run's own CPU was not taken apart from the `.ci/run`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| agree_pct (model_agree, at most 0.15 % at tt) | 0.027 % | 0.027 % | 0.038 % |
| held at 0 pC, model and transistors | 7.705 and 7.685 mV | 7.159 and 7.140 mV | 8.295 and 8.276 mV |
| held at 1 pC, model and transistors | 329.050 and 328.962 mV | 305.993 and 305.903 mV | 354.407 and 354.280 mV |
| dark lag | 41.1 ns | 42.2 ns | 41.7 ns |
| OTA DC gain, smallest over the swing (ota_gain, at least 75 dB) | 84.62 dB | 82.91 dB | 83.01 dB |
| Cf | 4.0052 pF | 4.4848 pF | 3.5495 pF |
| a and beta = 1/(1 + a) | 2.872 and 0.2583 | 2.573 and 0.2799 | 3.231 and 0.2364 |
| held full scale from the model | 321.35 mV | 298.83 mV | 346.11 mV |
| model INL, 17 levels, 500 kS/s and 1 MS/s | 0.00086 and 0.00088 % | 0.00156 and 0.00159 % | 0.00173 and 0.00169 % |
| held noise from the model, the estimate's terms | 104.3 uV | 89.9 uV | 122.5 uV |
| dr_db (model_dr, stretch, at least 62 dB) | 60.94 dB | 61.60 dB | 60.19 dB |
| CPU | | 282 s | 287 s |

At every corner the model now reads 19 to 20 uV more than the transistors at zero charge and 88 to
127 uV more at 1 pC, so what is left is mostly in the held span, which the model gives 0.07 mV
(tt) to 0.11 mV (ff_hot) larger. Of the span's difference at tt, about 11 uV is output still
settling at the sampling instant; the rest was not traced. The remaining 20 uV at zero charge is
near the reset's own timing, which the dark deck's ideal gate steps do not carry.
The sampler's held gain on its own deck is 1.36 % below Cs/(Cs + CL + Cp) from the AC run, which the
model carries as the injection's linear term (doc/failures/model.md). The planted fault
tests/faults/nmos_cascode_short_length.patch (the integrator's NMOS cascodes at 0.15 um) takes the
smallest gain to 75.5 dB at tt, 74.0 dB at ss_cold and 74.2 dB at ff_hot, so ota_gain fails; a fault reruns its row's bench at every
corner, which is the gain bench for this one. The model's dynamic range is 60.94 dB at tt, short of the
62 dB stretch row, now that the estimate carries the reset term's charge gain; signoff prints that
miss and refuses a pending row for a stretch row, so signoff/pending lists it as a comment. The
model carries no settling term, so the integrate loop is held at 4 MHz or more, where the output has
settled at the sampling instant (doc/failures/integrator.md). Its 1 MS/s figures differ from those
at 500 kS/s only by the shorter dark window.

## Building and testing

The test command is

    make check

It builds the sequencer for co-simulation (Icarus) and as kit cells (Yosys), writes the gate-stress
measures, draws the sampler core (build/gds/sampler.gds), runs the Python tests, then runs
`signoff run` on both configurations in signoff/ at once and prints each one's output whole when
both have finished, then the open items of signoff/pending. `make` alone builds and runs the ramp bench at typical, and `make bench
BENCH=trim CORNER=ss_cold` runs one bench at one corner (SAMPLES=12 adds the mismatch samples).
These targets run outside CI:

| Target | What it runs | Record |
|---|---|---|
| `make blocks` | the block benches, which judge no row, at the three corners, on the extracted sampler core | [doc/switches.md](doc/switches.md) |
| `make corners` | the whole-channel benches at ss_hot and ff_cold, the fast bench at every corner, the model's transistor transfer at ss_cold and ff_hot, and the trim, noise and start-up benches with iref at 8 and 12 uA | [doc/corners.md](doc/corners.md) |
| `make trim27` | the trim search once at tt, then its code held at ss_cold, ss_hot, ff_hot and five crossings | [doc/corners.md](doc/corners.md) |
| `make crossed` | the block benches, stb and noise at eleven crossed corners, and the ramp, trim and start-up benches at five of them | [doc/corners.md](doc/corners.md) |
| `make powerup` | the start-up bench with a 1 ns supply step and 20 ns and 5 us ramps, rst_n released 0.3 to 2 us later, at tt, ss_cold, ff_hot and ff_cold | [doc/corners.md](doc/corners.md) |
| `make split-records` | the drawn core with the split switch and with S2S tied to S2F | [doc/datasheet.md](doc/datasheet.md) |
| `make model-records` | the model with the parameters of finished model runs | [doc/model_records.md](doc/model_records.md) |
| `make plots` | the datasheet's curves from a finished `make check` and `make split-records` | doc/plots |
| `make layout-plot` | the picture of the drawn core | doc/plots |
| `make logic`, `make flow` | the sequencer's testbench and reset test, and its OpenROAD flow | |

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45
with XSPICE and its shared library, Icarus Verilog, Yosys with read_slang, KLayout's Python module,
Magic and netgen (which signoff runs for DRC, LVS and extraction), OpenROAD and
OpenROAD-flow-scripts under FLOW_HOME (the flow bench), and the SKY130 kit under PDK_ROOT. The
Python code needs numpy, scipy, pytest, klayout and matplotlib (requirements.txt). `signoff run`
ends with one verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending.

## CI time

`make check` must finish within CI's 120 minutes on a machine that may have only 2 cores, so the
plan holds it to 10,000 s of CPU before the ambient mode. The `.ci/run` of the results above, in a
clean clone of a3440b0 with HOME empty and nothing else running on the 8-core machine, took 3,569 s
of CPU (user 3,507 s, system 62 s, GNU time of the whole run) and 8.7 minutes of wall time. Its
ramp bench printed 16.0, 15.6 and 16.1 s of CPU a frame at tt, ss_cold and ff_hot. On a 2-core
machine of the same speed that is about 30 minutes of simulation. The earlier runs below were taken
on a machine about three times slower: the `.ci/run` of 66c8df2 took 11,463 s
there, with 52.6 s a frame at tt. The reset keeper adds about 5 % to a frame: two ramp runs at tt
side by side on one machine printed 17.0 s with it and 16.2 s with the landed drivers.

A 2 us whole-channel frame costs 57 s of CPU at tt on an idle machine (a two-frame copy of the
ramp deck on e921ce6, 121.5 s for 2.12 frames), against 125 to 146 s before. Two changes made
the cut, each shown on a tt frame to move no held value by more than the simulator's resolution
(doc/failures/benches.md):

- KLU in place of Sparse 1.3 in every whole-channel deck, which took 43 % off and moved the held
  values by at most 0.6 uV. The configurations' options do not carry it, because KLU breaks .noise.
- The drivers' redesign, from 217 to 119 MOSFETs (137 with the later reset keeper), with the CMFB
  path that toggles every tick cut to 38 devices; it took the frame from 130 to 73 s on the old
  solver.

On that slower machine what held the frame above the plan's 40 s was about 19,000 Newton iterations
a frame over about 450 MOSFETs, most of them at the 100 clock edges of a frame, where the CMFB phases switch on every
tick. A 1 or 2 ns step limit, slower clock edges, one-inverter sequencer buffers, a looser abstol
and ngspice's device bypass were tried and not kept: each either saved little or moved the held
values beyond the resolution. A trim DAC decoder with one shared output node and two sign switches
(87 MOSFETs in place of 140) took the two-frame copy from 106.1 to 92.6 s of CPU on abeaa4d, so
the device loads scale with the MOSFET count, but it slowed the DAC and lost up to 6 fC of its
full-scale charge at tt and 38 nA of its current at ss_cold (doc/failures/trimdac.md), and it was
not kept. The devices left are the blocks' own function, and the 0.5 ns step floor sets about 70 %
of a frame's time points.

Each whole-channel deck that has a post step (ramp, fast, power, sampler_ramp) prints frame_cpu_s
and frame_points, and the start-up deck prints ngspice_cpu_s. They come from the user and system
time of the ngspice process (scripts/ngspice_cpu.py, through ngspice's `shell` after the
transient), not from ngspice's own analysis time, which is a wall-clock time.

### CPU table

Each figure is the user plus system time, from GNU time, of one `signoff sim CONFIG BENCH --corner
C --samples 0 -j 1` on d097445 (the circuits and benches of the results above), up to seven such
runs at a time on the 8-core machine beside one `signoff sim signoff/ppgchannel.toml trim --corner
tt --samples 12 -j 2`, whose 1,534 s less its tt corner give the mismatch samples. A ramp or
start-up run at a corner other than tt exits 1 there, because the tt row convert_tt is then judged
at that corner; its figures and time are whole. The faults of `signoff run` (three in ppgchannel,
one in sampler) took 21 s and 3 s of wall time in the `.ci/run` of a3440b0 and were not run apart.

| Bench | tt | ss_cold | ff_hot | Mismatch samples | Total |
|---|---|---|---|---|---|
| ramp | 169 | 169 | 172 | | 510 |
| fast | 138 | | | | 138 |
| startup | 152 | 149 | 155 | | 456 |
| trim | 158 | 155 | 152 | 1,376 (12 samples) | 1,841 |
| power | 118 | | | | 118 |
| model | 143 | | | | 143 |
| gain | 14 | 5 | 5 | | 24 |
| stb | 18 | 16 | 21 | | 55 |
| noise | 12 | 12 | 12 | | 36 |
| logic | 1 | | | | 1 |
| flow | 72 | | | | 72 |
| sampler_ramp (signoff/sampler.toml) | 77 | 74 | 77 | | 228 |
| Sum | | | | | 3,622 |

The trim search is half of the whole: twelve mismatch samples of seven frames and three corners of
nine. On c213c82, on the slower machine and before the reset keeper, the same runs added up to
11,956 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block |
| layout/ | the klayout.db script that draws the sampler core |
| rtl/ | the sequencer |
| flow/ | the sequencer's OpenROAD flow settings, SDC and per-corner slack report |
| benches/ | ngspice decks of the whole channel and of the sampler core, block benches (benches/blocks, `make blocks`), the co-simulation wrapper |
| ppgchannel/ | INL and settling measurement, trim search, noise combination, the behavioural model, the trim, noise, model, logic and flow bench commands |
| scripts/ | netlist generators (sequencer cells, gate-stress measures), the layout picture, the CPU table, the model records, the datasheet plots |
| signoff/ | the two configurations, the equal copy of the locked limits, the pending list |
| sweep/ | the configurations of the corner sweep, the crossed corners, the trim kept from 27 C and the split switch records, and the sweeps' runner (`make corners`, `make crossed`, `make trim27`, `make split-records`) |
| tests/ | pytest cases; tests/cases holds inputs written for them, tests/faults the planted faults, tests/logic the sequencer's testbench and reset test |
| doc/ | design review table, switch table, corner sweep, design failures |
