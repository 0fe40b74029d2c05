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
