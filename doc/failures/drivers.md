# Drivers: design failures

## Lift reference sagged under the CMFB toggling

The first lift reference was a 1/1 um diode-connected NMOS fed about 3 uA through
res_high_po. While the CMFB boosters toggle at 25 MHz they draw about 4 uA of lift charge
from vlift, more than the bias, so vlift collapsed during the reset phase and recovered
slowly afterwards. Boosted gates came up at 1.84 V and crept to 2.33 V over 1.3 us, and
the rise of g_s2f took 340 ns.

The bias was raised to about 10 uA (res_high_po L = 80 um). Shown by the scratch run of
benches/blocks/drivers.sp at tt with the kit's tt section (ngspice, /tmp).

## Boosted level followed vlift through the frame

With the 10 uA bias the 1/1 um diode still moved by about 0.15 V between the reset phase
and the rest of the frame, because its load current changes with the CMFB toggling. A gate
lifted during the reset phase then rose by 156 mV (g_s2s) as vlift recovered, and g_s2f
peaked at 2.52 V at tt, above the 2.45 V ceiling. The diode was widened to 10/1 um so that
it runs near weak inversion. In `signoff sim signoff/ppgchannel.toml drivers_block
--corner tt` g_s2f then peaks at 2.31 V, and g_s2s still rises by 58 mV over its high
phase (84 mV at ss_cold).

## CMFB phases overlapped

The non-overlap latch first took its feedback from the booster enables. The boosted fall
(0.25 ns) and rise (0.7 ns) then crossed 0.22 V at the same instant, a dead time of -7 ps at
tt. Two slow inverters (0.42/1 um) were added in each feedback path, which gives 0.76 ns at
tt (0.63 ns at ff_hot) in the signoff drivers_block runs.
