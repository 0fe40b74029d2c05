# Integrator and bias generator: failures met during design

## PMOS sources in triode with the first cascode bias

The first PMOS cascode diode in biasgen (2.5/1) put bias_pcascode at 0.58 V at tt. The
integrator's fixed PMOS sources then had 54 mV across them and sat in triode. The cause is the
PMOS threshold of the kit, about 1.05 V at tt (1.2 V at ss, -20 C), which leaves the cascode gate
near 0.3 V at tt and 0.1 V at ss_cold. We made the diode W/L = 1/2 um so that the sources keep about
0.15 V over Vdsat. Shown by a scratch operating point at tt (Vds of XM4 0.054 V before, 0.36 V after).

## Output common mode 20 mV low from the first replica

The first CMFB reference replica left the output common mode at 0.78 V at tt. Its tail copy sat
at 0.38 V of Vds against 0.21 V in the integrator, because the replica input device had its gate
on bias_ncascode (0.99 V) rather than at vcm. The replica devices were also narrower than the
integrator's, so their currents did not scale by exactly 8. We put the replica input device's gate
on vcm (a port appended to biasgen) and drew every integrator device that the replica copies as
fingers of the replica's own width. Shown by a scratch operating point at tt (output common mode
0.7795 V before, 0.8005 V after).

## Common-mode loop at 21 degrees with S1 open

The stb bench gave 21 degrees of common-mode margin in the light states (reset and integrate with
S1 open) at tt, with the differential loop at 73 degrees. The PMOS cascode gates move with the
output common mode through their gate-source capacitance, and bias_pcascode is fed by a 5 uA
diode, so the common-mode path had a pole near 10 MHz. A 2 pF MIM cap from bias_pcascode to vdd
inside the integrator moved it out of band. Shown by benches/stb.sp at tt (pm_cm_integrate_light
21.1 degrees before, 68.6 after). Bypassing bias_ncascode instead did not help.

## Stability bench stopped by its own DC paths at ff_hot

The stb bench's operating-point check stopped the run at ff_hot with the common mode 5.6 mV off
vcm in the reset state with g_cm2 high. Junction leakage of the CMFB switches at 85 C flowed
through the 1 GOhm bench paths across the sense caps and moved the CMFB node. We lowered those
paths to 100 MOhm, which is still open in band. Shown by benches/stb.sp at ff_hot (cm_err_mv 5.56
before, 1.92 after).

## Full-swing gain at ss_hot

The stb bench gave gain_low_db of 58.6 dB at ss_hot against 78.2 dB at mid swing (`signoff sim
sweep/ppgchannel_sweep.toml stb --corner ss_hot`, schematic). An operating point of the swing
state, with out_p at 0.52 V and out_n at 1.08 V, showed the PMOS cascode under the 1.08 V output
(XM9) 12 mV into triode (Vds 0.147 V, Vdsat 0.159 V), while the PMOS sources above it kept 196 mV
of margin. The cascode gate comes from a 1/2 um diode at 5 uA, 15 times the current density of
the cascode, so the sources' drain voltage grows with temperature faster than their own Vdsat
needs, and at 85 C and 1.62 V nothing is left for the cascode.

Widening that diode to 1.6 um moved 80 mV from the sources to the cascode, but gave only 70.2 dB.
With about 90 mV of margin the 1 um cascodes reach a gm/gds of only 45, and the folding node sees
26 uS, half of it from the input pair. The 0.54 V above the high output and the 0.52 V below the
low one hold two devices each, so we lowered their Vdsat: the PMOS sources are 244 and 100 um (L
= 2), the PMOS cascodes 120 um, the NMOS cascodes 40 um, and the sinks 75/3 um (225 um2, still
above the 150 um2 of the noise budget). The bias replicas keep their ratios, and both cascode
diodes were retuned (XM6 2.2/2 um, XM9 1.2/4 um) so that every device of both output stacks keeps
at least 120 mV of margin at ss_hot (margin_low_end_mv 133, margin_high_end_mv 120 in the stb
bench). Bias currents are unchanged.

| Figure (stb bench, schematic) | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain_low_db before | 78.8 | 77.0 | 76.7 | 58.6 | 81.0 |
| gain_low_db after | 82.2 | 81.5 | 81.0 | 76.8 | 83.5 |
| pm_dm_deg after | 70.3 | 69.1 | 71.7 | 70.0 | 71.0 |
| pm_cm_deg after | 66.6 | 65.4 | 67.2 | 66.3 | 67.1 |
| tail_margin_mv after | 149.5 | 111.4 | 188.5 | 156.1 | 142.8 |

The three channel corners come from `signoff sim signoff/ppgchannel.toml stb --corner X`, ss_hot
and ff_cold from `signoff sim sweep/ppgchannel_sweep.toml stb --corner X`. The swing states are
symmetric, so gain_high_db equals gain_low_db at every corner. The phase margins fell by 2 to 3
degrees with the larger devices on the folding node.
