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
