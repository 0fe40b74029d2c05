# Model bench failures

## Bench paths loading the OTA output in the gain deck

The first gain deck copied the stability bench's DC paths: 1 GOhm from each output to the far
summing node and 100 MOhm from each output to the CMFB node. For a differential signal the CMFB
node is a virtual ground, so each output carried 100 MOhm against an OTA output resistance of
about 10 MOhm, and 1 Hz read the gain of a loaded OTA. We hung every bench path on buffered copies
of the outputs (a unity VCVS for each feedback path, a behavioural source of the output common mode
for the CMFB node), so the outputs carry only the loads of the running channel. At tt the stability
bench's loop gain at the swing end (gain_low_db, with the loaded outputs and the feedback factor of
its 1 GOhm paths at 1 Hz) is 82.2 dB, and the gain deck reads 83.0 dB at the same swing.

## Feedback factor and Cf read at the wrong frequency

The first deck took the feedback factor from Tian's voltage run at 10 kHz and 100 kHz, and Cf from
the closed-loop charge gain at 100 kHz. The feedback factor moved from 0.1777 at 100 kHz to 0.1747
at 10 kHz, and Cf from 4.0010 pF to 4.0051 pF. With the sampler on the outputs, Cf read 3.9973 pF
at 100 kHz. In the voltage run the outputs barely move at low frequency while the OTA drains swing
by the probe's full volt, so the input devices' gate-drain capacitance to the folding nodes couples
into the summing nodes. In the closed loop at 100 kHz the output current moves the folding nodes in
the same way. We now read Cf from the closed loop at 100 Hz, where the output current is small and
the folding nodes sit as they do after the integrator settles, with the DC paths made of 10 GH
inductors and series sources, which add nothing to the real part and under 0.01 % to the imaginary
part (taken off in the deck). The feedback factor enters only the 1/(A beta) term of about 0.03 %,
so its value at 100 kHz serves. It is still an estimate: with the planted fault's short NMOS
cascodes it reads 0.238 against 0.178, because the drains then couple differently. Shown by scratch runs of benches/model/gain.cir at tt (Cf 4.00515 pF
at 100 Hz, the same within 0.002 % at every swing point).

## Sampler deck too slow with the channel's frame

The first sampler deck used the channel's 50-tick frame, as benches/sampler_ramp.sp does, with a
warm-up frame and five levels: 180 s of CPU at tt for 7.2 us, against about 100 s that the bench
can spend on it at the corners other than tt. The drivers' boosters and the CMFB phases, which
toggle every tick in reset, set the time step. We cut the integrate phase, which the sampler does
not see, kept the order and spacing of every sampler edge from S2F opening to the hold, held for 7
ticks, and let the first level (zero) be the warm-up. With 16-tick frames the five held levels
moved by at most 0.5 uV against a 21-tick frame with a warm-up frame, and the deck took 124 s of
CPU at tt on a loaded machine.

## Sampler deck levels half of full scale

The first sampler deck took the first five levels of benches/sampler_ramp.sp, which steps by
1/16 V differential, so it spanned only half of the held range. We set the steps to 1/8 V. Shown by
the fit: the held gain was -0.6437 either way, but the cubic fitted over half the range.

## Held gain below the hold-state AC figure

On the sampler deck the held gain is 0.64366 at tt, 1.36 % below Cs/(Cs + CL + Cp) = 0.65242 from
the hold state's AC run (the noise bench's hold deck). The model carries the difference as the
injection's linear term (c1 = -0.0136), so the transfer agrees with the transistors. We did not
find which path takes the charge; the ADC load's reset gate opening on the same clock edge as S3
closes is one candidate. It is reported here and left alone.

## Whole-channel transfer over its CPU budget

The model bench took 883 s of CPU at tt against about 700 s, most of it the six whole-channel
frames (650 to 700 s). A 2 ns step limit in place of 0.5 ns on the same deck took 602 s but moved
the held levels by -0.7, -19, +0.4, -56 and -5 uV, unevenly from level to level, which is up to
0.017 % of held full scale on a figure judged against 0.15 %. The step stays at 0.5 ns, as in the
ramp bench, and the overrun stands. Shown by a copy of the tt run's channel deck with `.tran 0.5n
... 0 2n`, run beside the bench's own run.

## Dynamic range stretch missed once the noise was corrected

With the reset term carried by a and the OTA's noise weighted as one source (doc/failures/noise.md),
the model's noise total at tt is 114.97 uV, the same as the noise bench's estimate, and dr_db falls
from 62.46 dB to 60.09 dB against the 62 dB stretch row (`signoff sim signoff/ppgchannel.toml model
--corner tt --samples 0`, model with parameters from the schematic blocks and the extracted sampler
core). The corner sweep's model runs give 60.85 dB at ss_cold, 59.26 dB at ff_hot, 59.12 dB at
ss_hot and 61.18 dB at ff_cold (doc/model_records.md). The row needs about 93 uV. It stays missed
until the design lowers the reset term and the noise gain 1 + a. No circuit was changed here.

## Dark charge counted over the whole window

The model took the dark charge as 20 nA over the 31 ticks from the reset release to the sampling
instant, as if Cs held the integrator's settled output at the S2S edge. It does not. The integrate
loop and the S2S path both lag a ramp, so the voltage across Cs trails the dark current's charge
at the sampling instant. The model read 0.28 mV above the transistors at zero charge (7.969 mV
against 7.687 mV) and 0.28 to 0.38 mV at the other levels, and agree_pct was 0.115 %
(`signoff sim signoff/ppgchannel.toml model --corner tt --samples 0` on abeaa4d, model with
schematic blocks and the extracted sampler core).

We compared each term of the model's zero-charge output with the same term alone on transistors,
at tt (schematic blocks and the extracted core, scratch copies of the decks under /tmp):

| Term | Model | Block deck | Difference |
|---|---|---|---|
| sampler injection at zero input | c0 = -0.23 uV held | sampler deck, -0.3 uV held at 0 V | none |
| integrator offset | out_reset = 0 | gain deck, 0 by symmetry | none |
| release and S2S injection | not carried | dark deck with no dark current, -0.27 uV across Cs | none |
| dark charge, across Cs at the S2S edge | -12.384 mV (24.8 fC through 2/Cf) | dark deck, -11.976 mV | 0.408 mV, 0.263 mV held |

The dark deck (benches/model/dark.cir) holds the integrator, bias generator, trim DAC and sampler
core of the noise decks in reset with 20 nA of dark current, releases the reset, opens S2F 29 ticks
and S2S 31 ticks later and reads the voltage across Cs. 0.408 mV is 40.85 ns of the 1,240 ns
window. Scratch runs split it:

- The integrate loop lags a ramp by 35.5 ns (AC run of the integrate state, phase of out_p - out_n
  against the photocurrent from 250 kHz to 1 MHz, with S2F open or closed).
- In reset the OTA carries the dark current through the reset switches, which leaves 21.5 uV
  across the outputs. The release returns it multiplied by about 1 + a (8.3 ns of dark current),
  so in the transient the outputs trail by only 25.7 ns from 150 ns after the release on.
- Once S2F opens, Cs charges through R1 and S2S (16 ns), which adds 15.1 ns by the S2S edge.

The lag grew with the noise change. The 2.6 pF across the outputs slowed the integrate loop to 4.8
MHz at tt (stb bench, doc/noise.md). With the integrator and bias generator of 4ca46de, before the
noise change, in the same dark deck, the lag is 28.3 ns, so the model missed 0.18 mV held before
the change too. In the whole channel at tt (the channel deck of the tt model run above) the outputs
trail the nominal release by 28.0 ns against 25.7 ns in the dark deck, which puts the reset's
opening about 2 ns after its tick. This leaves 20 uV held at zero charge, which the model does not
carry.

We gave the model the dark deck as one more block deck, and the model a parameter, dark_lag. The
dark charge is now idark times the window less dark_lag. The lag is read from the deck's step
across Cs with the gain deck's Cf, and it is printed with the deck's figures (dark_lag_ns,
dark_cs_mv, dark_reset_uv). The deck takes 21 s of CPU at tt. At 1 MS/s the model keeps the lag
measured at 500 kS/s.

| Run | Corner | Commit | Dark lag (ns) | Zero charge, model and transistors (mV) | agree (%) before | after |
|---|---|---|---|---|---|---|
| `signoff sim signoff/ppgchannel.toml model --corner tt --samples 0` | tt | af1f8bb | 40.85 | 7.7066 and 7.6868 | 0.115 | 0.0365 |
| `make corners CORNER_RUNS="model.ss_cold model.ff_hot"`, transfer from a scratch copy of benches/model/channel.cir | ss_cold | af1f8bb | 41.95 | 7.1603 and 7.1411 | 0.108 | 0.033 |
| the same | ff_hot | af1f8bb | 41.44 | 8.2965 and 8.2774 | 0.152 | 0.065 |

The model bench runs the whole-channel transfer at tt alone. At ss_cold and ff_hot the transistor
side is the bench's own channel deck, composed by benchdeck.compose with the header and netlists of
the corner's model run and read by ramp.analyse, run apart. "Before" is the bench's run on abeaa4d
at tt, and the same parameter set with dark_lag at zero at ss_cold and ff_hot.

What is left is mostly in the span, not the intercept. At tt the transistors' integrator gives
499.085 mV over 1 pC at the S2S edge against the model's 499.232 mV (0.029 %), of which only about
11 uV is settling still under way there. The held spans differ by 0.10 mV at tt, 0.09 mV at ss_cold
and 0.20 mV at ff_hot, with the model above. That part was not traced.

doc/model_records.md was made again from the tt run above and from `make corners
CORNER_RUNS="model.ss_cold model.ff_hot"` and `make corners CORNER_RUNS="model.ss_hot
model.ff_cold"` on af1f8bb. The lag is 49.52 ns at ss_hot and 34.09 ns at ff_cold, where no
transistor transfer was run.
