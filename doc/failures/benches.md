# Whole-channel benches: failures met while building them

## Sequencer counted extra clock edges in co-simulation

The first co-simulation of rtl/ppg_seq.sv through d_cosim and Icarus gave frames of 46 to 48 ticks
instead of 50, so every phase drifted against the clock. The adc_bridge reports a clock edge as 0, x,
1 whenever a time point lands between its thresholds, and Icarus takes both 0 to x and x to 1 as
rising edges. The wrapper benches/cosim/ppg_seq_cosim.sv now passes the sequencer only a definite 1
as high, so each edge is seen once. Shown by a scratch deck of the wrapper alone at tt: phase edges at
ticks 0, 6, 7, 32, 35, 37, 38, 39 and 49 of every frame after the change.

## Gate-stress measures stopped ngspice

The first gate-stress measures were .meas lines with par('abs(v(g)-v(s))'), one for each gate-source
and gate-drain pair of the channel's 332 MOSFETs. ngspice stops with "More than 99 function calls to
par()". The measures are now control-block lines (let, then meas on the vector), which have no such
limit and add about 7 s to a 2 us run. Shown by a scratch copy of the ramp deck cut to one frame at tt.

## Trapezoidal ringing read as gate overstress

The first ramp runs with the gate-stress measures gave 3.31 V from gate to drain on the pull-down of
the g_cm1 booster at ff_hot (2.34 V at ss_cold). The waveform showed the cascode node between that
pull-down and the boosted gate at 3.1 V, above the boosted gate itself, alternating from one time
point to the next. The node floats between switch edges, and the trapezoidal rule rings there. The
same two frames with method=gear put the node at 1.81 V at most. Every deck now runs with
method=gear through the configuration's spice options. Shown by a scratch copy of the ramp deck at
ff_hot cut to two frames, run with each method.

## Trim bench warmed up one frame more than asked

With --warmup 2 the trim bench ran three frames before its first measured frame. The channel
object counted the warm-up frames from warmup - 1 and then advanced one more frame before the
first stop. The search was right, but every corner run and mismatch sample paid for an extra frame.
The first stop now falls at the end of frame warmup - 1, and tests/test_trimbench.py checks the
stop times against a recording session. Shown by `signoff sim signoff/ppgchannel.toml trim --corner
tt --samples 2` before and after: 11 and 9 frames at the corner, 9 and 7 in each sample, with the
trimmed offsets unchanged (0.3478 and 0.3477 mV at tt).

## Start-up figure refused at ff_cold

The startup bench printed 0.028 mV at ff_cold in the corner sweep, and signoff refused the figure
as not measured, because a figure that far below the 10 mV limit looks like a missing unit prefix.
The bench now lists cm_err_mv in as_printed, in signoff/ppgchannel.toml and in the sweep.

## Whole-channel runs past signoff's 30-minute time-out

The first `make check` of the tree with the model, logic and flow benches ran both signoff
configurations at once while the crossed-corner sweep ran two more simulations beside it, on a
machine that was about 1.7 times slower per run than in the run before (the stability bench at tt
took 57 s alone against 34 s). Up to thirteen single-threaded runs shared eight cores, and the three
ramp runs and the start-up run at tt passed signoff's default 30 minutes of wall time, so their rows
had no value and the run failed. The long benches (ramp, fast, startup, power, trim, model and the
core's sampler_ramp) now have `minutes = 60`, and the next `make check` passed in 52 minutes with the
longest run at 1,514 s (ramp at ff_hot).

## Whole-channel frame cost

A 2 us frame of the whole channel cost about 150 s of CPU at tt with the boosters of
doc/switches.md. We looked at where it goes on a two-frame copy of the ramp deck (warmup=1 steps=1,
the second frame at 1 pC), run at tt with `signoff sim` on a scratch configuration with the same
spice options and the sampler's extraction, on 885373a, with `rusage all` after the run. Every
figure in this section is from such a run unless it names another bench.

The deck holds 571 MOSFETs: drivers 282, trim DAC 140 (31 unit sources, 10 reference devices, 85
in the five group decoders and their switches, 14 in the shared decode), bootstrap 54, bias
generator 28, sequencer buffers 28, integrator 23, sampler core 10 and the bench's ADC load 6.
ngspice solves 3,215 equations. Sparse 1.3 spent 63 % of the transient in device loads and 22 % in
factoring.

Per frame the run took 5,880 accepted and 680 rejected time points at 3.4 Newton iterations each.
About 3,000 of the accepted points are spaced exactly 0.5 ns apart between edges, because the
deck's `.tran 0.5n` sets ngspice's default step limit. Most of the rest fall within 4 ns after each of the
100 clock edges of a frame, where the CMFB phase generator and its two boosters switch every tick
and the clock source's breakpoints cut the step to a tenth of its 0.5 ns ramp.

The CPU column of the next two tables is ngspice's own "Transient analysis time", which turned out
to be wall-clock time (see the section after them), taken on a machine shared with other runs.

A reference run with reltol = 1e-4 (KLU, 0.5 ns) sets the resolution of the held output at the
default reltol: the warm-up frame's held value moved by 176 uV and the measured frame's by 59 uV.

| Run | CPU s per frame | Points per frame | Newton iterations, both frames | Held, frame 1 (uV) | Held, frame 2 (uV) |
|---|---|---|---|---|---|
| Sparse 1.3, 0.5 ns (as landed) | 149.6 | 5,880 | 46,923 | -18,160.9 | 328,997.7 |
| KLU, 0.5 ns | 84.9 | 5,880 | 47,103 | -18,160.9 | 328,997.1 |
| KLU, 1 ns step | 91.4 | 4,208 | 43,670 | -18,834.7 | 328,922.6 |
| Sparse 1.3, 2 ns step | 96.4 | 3,386 | 40,148 | -21,602.6 | 328,922.4 |
| KLU, 0.5 ns, clock edges of 1 ns | 98.1 | 5,928 | 52,670 | -18,158.8 | 328,936.3 |
| KLU, 0.5 ns, reltol = 1e-4 | 181.5 | 10,419 | 97,053 | -18,337.0 | 328,938.2 |

The CPU seconds of runs made at different times move by up to about 20 % with the load that other
simulations put on the machine (the KLU runs' load time per Newton iteration ranged from 2.8 to
3.4 ms), so the Newton iterations are the steadier measure of the step changes.

- KLU in place of Sparse 1.3 took 43 % off with the same time points, and moved the held values by
  0.6 uV at most. The ramp, fast, startup, power and sampler_ramp decks and the trim and model
  channel decks now set `.options klu` themselves. The configurations' spice options do not carry
  it, because KLU breaks ngspice's .noise, which the noise bench runs under the same options.
- A step limit of 1 or 2 ns cut the Newton iterations by only 7 and 15 %, because the points between
  edges converge in few iterations. It moved the warm-up frame's held value by 0.67 and 3.4 mV and the
  measured frame's by 75 uV, more than the resolution above, so the step stays at 0.5 ns.
- Clock edges of 1 ns in place of 0.5 ns took 12 % more iterations, since the logic then spends
  longer between its rails. The bench clock keeps its 0.5 ns edges.
- The co-simulation's output buffers cut from two inverters to one, with the inversion moved into
  the event domain (a d_inverter ahead of each bridge), left 557 MOSFETs. The iterations fell by
  0.3 % and the CPU did not move beyond the spread between runs, while the held values moved by
  155 and 19 uV through the buffers' own timing. The buffers stay as they are.
- abstol = 1e-10 in place of 1e-12 cut the iterations by 1.2 % and moved the warm-up frame's held
  value by 64 uV, so it was not kept.

The benches themselves were then run with KLU (`signoff sim signoff/ppgchannel.toml BENCH
--corner tt --samples 0`, and signoff/sampler.toml for sampler_ramp, extracted core, the decks of
d14ef7c), at tt unless the row names another corner:

| Bench | frame_cpu_s | frame_points | Figures, against the landed run with Sparse 1.3 |
|---|---|---|---|
| ramp | 86.8 | 5,810 | 132.1 s and 5,807 points on a copy of the landed deck run the same way; every held level within 0.36 uV, INL 0.00088 to 0.00102 % |
| ramp at ff_hot | 107.5 | 5,967 | full scale 345.954 mV, INL 0.00215 %, settling 0.0235 mV, gate stress 1.96363 V, against 346.0 mV, 0.0022 %, 0.024 mV and 1.964 V |
| fast (per 2 us, two of its frames) | 149.7 | 7,492 | INL 0.00245 % against 0.0026 % |
| sampler_ramp | 52.7 | 5,920 | INL 0.000325 % against 0.0003 % |
| power | 232.4 | 5,966 | 0.53545 mW against 0.535 mW |
| startup | not printed | not printed | cm_err_mv 0.79373 against 0.77706 on a copy of the landed deck run the same way, cm_err_10u_mv 0.76703 against 0.77767, gate stress 1.872094 V against 1.872 V; wall time 1,070 s against 1,600 s |
| model | not printed | not printed | agree_pct 0.09414 %, model dynamic range 61.149 dB, against 0.094 % and 61.15 dB |
| trim | not printed | not printed | offset 7.6859 mV before and 0.2183 mV after trim at code 4, range 89.64 mV, against 7.69, 0.22 and 89.6 mV |

The power deck runs the sequencer as 599 kit-cell MOSFETs, so its frame costs the most. The
start-up figures are single samples of a common mode that is still settling, and KLU moved them by
11 to 17 uV against the 10 mV limit. The start-up deck prints no usage figures, because only its
solver option was changed here.

Device loads are now 74 % of the ramp deck's transient and factoring 10 %. What keeps the frame
above 40 s is about 5 us of device evaluation for each of the 571 MOSFETs at each of about 21,000
Newton iterations a frame, most of them at the 100 clock edges. The step limit adds only 7 to 15 %
of the iterations. With the drivers cut to about 60 MOSFETs and the same iterations, the loads would
fall by about 40 % and the frame to about 62 s, an estimate that no run here checks. The trim DAC's
140 MOSFETs would then be the largest block, with its 99 decode and steering devices the part that
could shrink, and the drivers' CMFB phases, which switch at every clock edge, would still set most
of the time points.

## Frame CPU read from the wrong clock

The first frame_cpu_s figure was ngspice's "Transient analysis time" from `rusage all`. ngspice 45
measures it with a wall clock: a small RC deck run beside seven other simulations printed 1.46 s of
analysis time against 0.97 s of user and system time from GNU time, and the ramp at tt in a
`.ci/run` with up to fourteen runs on eight cores printed 1,346 s of analysis time, about as much as
its elapsed time. Every CPU figure of the tables above is therefore wall time on a shared machine.
The decks now call scripts/ngspice_cpu.py through ngspice's `shell` after their transient. It
reads the user and system time of the ngspice process from /proc, the counters that GNU time
reads, and ppgchannel/usage.py takes frame_cpu_s from that line alone.

A two-frame copy of the ramp deck at tt on e921ce6 (regulated drivers, vcm decoupling, KLU), run
alone on an idle 8-core machine, took 121.5 s of CPU for its 4.24 us, 57 s per 2 us frame, with
5,756 accepted and 535 rejected time points and 19,100 Newton iterations a frame. The ramp bench at
tt in the per-bench runs of the README's CPU table printed 66 s a frame with up to eleven other
runs beside it, so sharing the machine cost about 15 % there.

## Device bypass

ngspice's bypass option (`bypass=1` beside KLU) skips the evaluation of devices whose terminals
have not moved. On the two-frame copy at tt with the earlier drivers it took 17 % off the wall
time, but the warm-up frame's held value moved from -18,160.9 to +10,145.0 uV and the measured
frame's from 328,997.1 to 328,752.8 uV, far beyond the resolution, so it is not used.
