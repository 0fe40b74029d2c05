# Sampler: design failures

## R1 came out 30% above its estimate

R1 was first drawn as res_high_po 0.35/2.3 um for an estimated 2.5 kOhm. A scratch
operating point with the kit's tt section gave 3.25 kOhm, because the end resistance is
about 1 kOhm at this length. With the first S2S of 1/0.15 um (1.86 kOhm at ss_cold in
the ss_cold run of benches/blocks/drivers.sp) the split path came to about
(1.14 * 3.25 + 1.86) kOhm * 4.46 pF = 25 ns at ss_cold, inside the 26.7 ns budget by
only 7%. S2S was widened to 2/0.15 um so that R1 dominates the path and the budget
keeps about 20% margin.
