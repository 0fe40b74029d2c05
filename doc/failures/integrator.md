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
