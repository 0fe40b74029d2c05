# Noise bench failures

## Integrate state driven apart by the DAC current

The first integrate deck gave each Cf only its 1 GOhm DC path. With the typical trim
code on, the five DAC units put 58 nA into pd_p, which has no other DC return, so the
operating point had the outputs 1.64 V apart and their common mode 22 mV off vcm. The
.noise run that followed did not converge. We added a 10 GH inductor beside each 1 GOhm
path. It carries the DAC's DC current and crosses 1 GOhm at 0.016 Hz, so it is open in
band. Shown by a scratch run of benches/noise/integrate.cir at tt (cm_err_mv 22.4 and
out_diff_mv 1645 before, 0.090 and -0.036 after).

## DAC current noise integrated down to 1 Hz

Read as one spectrum, the integrate state gave 24.5 mV rms across Cs. Current noise into
the summing node, mostly the 1/f noise of the DAC units, sees the integrator's 1/(2 pi f Cf)
down to 1 Hz in .noise, while on the chip the DAC is gated for 1.0 us each frame. With the
DAC gate low the same run gave 88 uV across Cs. The deck now runs the state twice, with
the DAC gate low and high. The difference is the DAC's share, weighted as a 1.0 us
window on its current, and the rest stays unweighted. Shown by scratch runs of the
integrate deck at tt with led high and low, and by `python3 -m ppgchannel.noisebench`
at tt afterwards (noise_dac_uvrms 16.1 held).

## Bench DC paths add their own kT/C

With ordinary 1 GOhm resistors as DC paths, each path puts its thermal noise on the
capacitors it bridges, which the circuit never sees. A scratch rerun at tt of the
integrate and hold decks with the paths noisy gave 65.3 uV held for the OTA share of the
integrate term (58.1 uV with noiseless paths) and 59.0 uV for the hold term (46.4 uV).
Every bench DC path in benches/noise/channel.inc is therefore noiseless (noisy=0).

## Reset term carried with a gain of one

The estimate carried the reset state's output spectrum to the held node with a gain of one, and
counted the OTA's noise in reset and in the integrate state as two independent terms. When the
reset opens, each summing node's island keeps C_sum v(pd) + Cf (v(pd) - v(out)). Once the loop
pulls the node back, that charge lands on Cf, so the summing nodes' noise x reaches the output
multiplied by a = C_sum/Cf and only the reset switches' own drop x + y enters with a gain of one.
The OTA's share of the frozen charge is the same source that the sample sees 31 ticks (1.24 us)
later, with the opposite sign. The estimate read 87.5 uV at tt and 100.8 uV at ff_hot (README
results, `make check` of 9bbcd99), where the corrected estimate reads 115 and 136 uV.

We fixed it as follows:

- the reset deck writes the spectra of x, y and x + y, which give the frozen density
  (1 + a)^2 Sx + Sy + 2 (1 + a) Re Sxy at any a
- the integrate deck measures a with an AC current probe into the outputs at 100 kHz, and the step
  deck checks it on transistors (the bench fails when the two differ by more than 10 %)
- the frozen and integrate spectra are weighted as one source seen at release and sample, the
  integral of S_I + S_Q - 2 sqrt(S_I S_Q) cos(2 pi f T)
- the model takes the same spectra and a, and its feedback factor is 1/(1 + a) rather than the gain
  deck's closed-loop ratio (0.178 at tt against 0.258)

`signoff sim signoff/ppgchannel.toml noise --corner C --samples 0`, schematic blocks with the
extracted sampler core, now prints:

| Corner | held_est_uvrms | noise_reset_uvrms | noise_ota_uvrms | charge_gain_a | charge_gain_a_step |
|---|---|---|---|---|---|
| tt | 114.97 | 84.38 | 60.80 | 2.8737 | 2.873 |
| ss_cold | 97.94 | 70.60 | 50.90 | 2.5737 | 2.5744 |
| ff_hot | 136.25 | 101.51 | 73.23 | 3.2321 | 3.2297 |

Every corner is within the specification's 150 uV, but not within the 125 uV that the budget
targets at ff_hot. The design change that restores the margin is not part of this fix.

## Step deck stopped by the DAC return inductors

The first step deck included benches/noise/channel.inc whole, with the 10 GH inductors that return
the DAC's DC current in the .noise decks. In a transient the inductor's branch equation scales as
L/dt, and the run stopped 10 fs in with "timestep too small" at node vcm. The inductors now sit
with the DC gate sources in benches/noise/phase.inc, which only the .noise decks include. The step
deck keeps the DAC gate low, so no DC current needs a return, and the closed reset switches give
the summing nodes their DC path. Shown by scratch runs of the step deck at tt, with and without
the inductors.
