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
