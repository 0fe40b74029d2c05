# Held-output noise

The held sample carries the noise that each switch freezes on its way to the ADC. ngspice has no
periodic noise analysis, so the noise bench (ppgchannel/noisebench.py, decks in benches/noise)
solves each switch state as a linear circuit with .noise and weights each phase's output spectrum
with the transfer that carries it to the held sample. The figure is an estimate from .noise and
says so. Below are the terms with their formulas and figures, the analysis of the landed
integrator, and the design change that followed.

## How the reset noise reaches the held sample

In reset the integrator's output is shorted to its summing node and the OTA holds both near the
input pair's balance point. When the reset switch opens, the summing node's island (the
photodiode, the pad, the input pair's gate, the DAC and wiring, C_sum to ground, and the summing
node's plate of Cf) keeps its charge. With x = v(pd_p, pd_n) and y = v(out_p, out_n) at the
release, and Cf crossed from pd_p to out_n, charge conservation on the two islands gives a later
differential output of

    vo(t) = -(1 + a) x(t) + [(1 + a) x(tr) + y(tr)],     a = C_sum/Cf

The bracket is the frozen charge over Cf. In reset y is close to -x, so the bracket is about
a x(tr). The reset state's noise therefore reaches the output multiplied by a, about 2.9 at tt,
and not by one. The landed estimate carried it with a gain of one, which is why it read 87.5 uV
at tt (doc/failures/noise.md).

The OTA's own input noise vn sets x in both states (x = -vn while the loop is closed), so it
appears twice: at the sampling instant through the noise gain 1 + a, and in the frozen charge
through a, with the opposite sign and T = 31 ticks (1.24 us) earlier. For one source that is

    |(1 + a) - a exp(-j 2 pi f T)|^2 S_vn(f)

which is one at low frequency and (1 + a)^2 + a^2 on average well above 1/T. The two states have
different loop bandwidths, so the bench does not divide out S_vn. It takes the measured spectra
S_I (across Cs in the integrate state) and S_Q (the frozen charge over Cf in reset) and forms

    sigma^2 = G^2 * integral of [S_I + S_Q - 2 sqrt(S_I S_Q) cos(2 pi f T)] df

with G the held gain Cs/(Cs + CL + Cp). The cross term assumes the two spectra coherent and in
phase. That holds where the OTA's input noise dominates both, below both loops' bandwidths. Over
the whole band the .noise summaries of the landed design at tt give the OTA's devices 79 % of the
frozen charge's variance and 86 % of the integrate spectrum's. The rest is mostly the thermal noise
of the reset and sampler switches, which is white and wide, and above 1/T the cosine averages out,
so an error in the coherence there costs little. For one source seen
through equal loops the formula is exactly the weighting above.

The reset deck writes three spectra (x, y and x + y), from which S_Q = (1 + a)^2 Sx + Sy +
2 (1 + a) Re Sxy for any a. a itself comes from the integrate deck: a current into the outputs
moves them by (1 + a) times the summing nodes, so a = |v(out)/v(pd)| - 1 at 100 kHz. A transient
deck checks a a second way (benches/noise/step.cir). A 2 uA differential current into the outputs
holds the summing nodes about 2.5 mV apart in reset, which is a known step of the OTA's input. The
reset is released, the current is taken off, and the output moves by a times the step against a
reference run without the current. The bench prints both values (charge_gain_a and
charge_gain_a_step) and fails when they differ by more than 10 %. They agree within 0.2 % at the
three corners.

## Terms

Each figure is in uV rms at the held output, differential, from `signoff sim
signoff/ppgchannel.toml noise --corner C --samples 0`, with the extracted sampler core, the other
blocks as schematics and a 1 pF pad on each photodiode pin. "Before" is the landed integrator with
the corrected estimate (commit 65476fa), "after" the integrator of the design change (commit
3952115).

| Term | Formula | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|
| reset, frozen charge | G sqrt(integral S_Q) | 84.4 | 72.8 | 101.5 | 87.5 |
| OTA at the sample | G sqrt(integral S_I) | 60.8 | 50.9 | 73.2 | 60.0 |
| correlation of the two (uV^2) | -2 G^2 integral sqrt(S_I S_Q) cos(2 pi f T) | -428 | -364 | -545 | -468 |
| reset and OTA as sampled | the three above together | 101.9 | 86.8 | 123.0 | 103.9 |
| trim DAC, 5 units | G sqrt(integral S_DAC 4 sin^2(pi f Tg)), Tg = 1.0 us | 15.8 | 15.9 | 17.6 | 17.7 |
| hold loop, Cs and the 2 pF load | sqrt(integral S_hold) | 46.4 | 46.4 | 50.3 | 50.3 |
| ADC load reset | sqrt(2 kT/CL) CL/(Cs + CL + Cp) | 20.7 | 20.7 | 24.5 | 24.5 |
| estimate (held_est_uvrms) | root sum of the last four | 115.0 | 101.8 | 136.3 | 119.3 |
| a | C_sum/Cf, AC probe | 2.874 | 2.875 | 3.232 | 3.234 |
| photodiode shot, apart | sqrt(q (1 pC + 20 nA x 1.24 us)) x 2/Cf x G | 131.9 | 131.9 | 142.3 | 142.3 |

G is 0.652 at tt and 0.624 at ff_hot. The landed figures without the charge gain were 87.5 uV at tt
and 100.8 uV at ff_hot (README of commit 9bbcd99, before the pads). The estimate is highest at
ff_hot because Cf is 11 % smaller there, so a is 12 % larger, and kT is 19 % larger.

## The reset term's excess over kT/C_sum

C_sum is a Cf, 11.5 pF per side at tt and at ff_hot. If the summing node froze only kT/C_sum, the
reset term would be a sqrt(2kT/C_sum) G, 50.3 uV at tt and 59.1 uV at ff_hot. The landed integrator
gave 84.4 and 101.5 uV, 2.8 and 3.0 times that in power. A .noise summary of the frozen charge
(a scratch copy of the reset deck with the output (1 + a) x + y, each device's share printed)
splits it as follows:

| Devices | Share at tt, landed | Share at tt, after |
|---|---|---|
| input pair XM1, XM2 | 36 % | 38 % |
| NMOS sinks XM11, XM13 | 24 % | 13 % |
| reset switches XM14, XM15 | 16 % | 29 % |
| fixed PMOS sources XM4, XM6 | 13 % | 7 % |
| CMFB-controlled sources XM5, XM7 | 4.5 % | 5 % |
| sampler switches S1 and S2 | 3 % | 2 % |
| cascodes | 1.6 % | 1.3 % |
| frozen charge over Cf, before G | 129.2 uV | 111.6 uV |

In reset the OTA is a unity-gain follower whose load is C_sum plus the output's own capacitance (Cs
through S1, the CMFB sense caps, wiring), about 17 pF a side. A single-pole loop freezes
gamma NF kT/C of the capacitance that sets its bandwidth, with NF = 1 + (gm of the sources and
sinks)/(gm of the pair). In the landed design the pair ran at 1.68 mS (71 uA, gm/Id 24), the fixed
sources at 0.99 mS (gm/Id 12), the CMFB sources at 0.36 mS and the sinks at 0.61 mS (gm/Id 15),
so NF was about 2.2 before the devices' own gamma, and the sources and sinks together put more
noise on the node than the pair. The reset switches add kT over the capacitance of their own loop
(C_sum in series with the output's capacitance, with Cf across the switch), and that share grows as
the rest gets quieter. The integrate state's spectrum split much the same way in the landed design
(pair 43 %, sinks 24 %, sources 17 %).

## Design change

Two levers act without costing power:
- The fixed sources (sixteen 8/4 um fingers) and the sinks (eight 7/8 um fingers) carry the same
  currents at about half their gm, gm/Id near 7 and 9. The cascode gates now sit one cascode-finger
  Vgs beyond a triode stack of source or sink devices in biasgen, so the sources' and sinks' Vds
  follow their larger Vdsat over process and temperature.
- 2.6 pF of MIM across the outputs narrows the reset loop's bandwidth. It also slows the integrate
  loop, and the loop's unity-gain frequency must stay at 4 MHz or more for the output to settle by
  the sampling instant, 200 ns after the pulse. The stb bench gives 4.8, 5.2 and 4.4 MHz at tt,
  ss_cold and ff_hot and 4.1 MHz at ss_hot, the slowest corner.

10.5 pF across the outputs alone gave 97.7 uV at tt and 113.7 uV at ff_hot, but the integrate loop
fell to 2.25 MHz and the held span lost 0.5 %, so the model and the transistors disagreed by
0.655 % against the specification's 0.15 % (doc/failures/integrator.md records every attempt).

After the change the estimate is at most 119.3 uV over the three corners, ss_hot, ff_cold and the
eleven crossed corners (doc/failures/integrator.md gives each), against the aim of 110 uV at tt and 125 uV everywhere. The
worst corners are the hot ones with low capacitance (118.8 to 119.3 uV). The currents are
unchanged, so the power is unchanged (0.535 mW against 0.537 mW, power bench at tt). Both phase
margins rose by 5 to 8 degrees, and the smallest OTA gain over the swing fell by 1 to 2 dB at the
three corners (the README's results table) and to 72.3 dB at ss_hot, below the budget's 75 dB
(doc/corners.md).

The gain was restored afterwards (doc/failures/integrator.md, "Full-swing gain restored at 85 C and
1.62 V"): the fixed sources became sixteen 8/3 um fingers, gm/Id near 8, and the cascodes longer.
That costs 2 to 3 uV. The estimate is 104.1, 89.7 and 122.3 uV at tt, ss_cold and ff_hot, and at
most 122.1 uV at the hot, low-capacitance crossings (`signoff sim CONFIG noise --corner C --samples
0` on 69afe8b, schematic blocks with the extracted core), still within 125 uV.

## What the estimate leaves out

The switch drivers and their boosted gates are held by ideal sources in the .noise decks, charge
injection is not noise, and the kT/C of the CMFB's own capacitors, the noise of the vcm and iref
sources beyond the bench's 100 Ohm and the ADC itself are not counted. Each .noise run takes the
reset switches at their on resistance, so the reset switches' share is that of a switch that opens
at once. The photodiode's shot noise belongs to the sensor and is reported beside the estimate.
