# Sampler: design failures

## R1 came out 30% above its estimate

R1 was first drawn as res_high_po 0.35/2.3 um for an estimated 2.5 kOhm. A scratch
operating point with the kit's tt section gave 3.25 kOhm, because the end resistance is
about 1 kOhm at this length. With the first S2S of 1/0.15 um (1.86 kOhm at ss_cold in
the ss_cold run of benches/blocks/drivers.sp) the split path came to about
(1.14 * 3.25 + 1.86) kOhm * 4.46 pF = 25 ns at ss_cold, inside the 26.7 ns budget by
only 7%. S2S was widened to 2/0.15 um so that R1 dominates the path and the budget
keeps about 20% margin.

## First draw of the core failed DRC

LVS matched on the first draw of layout/sampler.py, but the kit's KLayout deck and Magic's full rules
found 20 kinds of error. The tap ring's corners and the ends of the li tap strips overlapped the ring,
so contacts landed on each other. On the 8 and 10 um switches the mcon column ran 15 nm past the li
strip and within 60 nm of the met1 ends. The via stacks gave met3 65 nm around via3, where two
adjacent edges need 90 nm. The met1 drops to sig_p and sig_n stopped above the lower row of their via1
column, and R1_n's cm stack came within 0.1 um of its r1 riser on met2. Two head midpoints fell off the
5 nm grid. The ring sides are now drawn between the horizontal strips, the contact counts are computed
from the li and met1 extents, every cut gets 85 to 90 nm of metal on both sides, and the drops reach
past their cuts. The core then passed both decks with no error (`signoff run signoff/sampler.toml
--only drc,lvs`).

## R1_n's risers loaded cm_n more than cm_p

The first extraction gave cm_n 4.1 fF more than cm_p (171.6 against 167.5 fF). With R1 in ABBA order,
R1_n's two strips sit side by side, so its cm and r1 risers ran 0.2 um apart for 60 um (6.7 fF between
them), while R1_p's were 3 um apart. R1_n's heads now jog on met2 under R1_p's strips, so both sides'
risers run on the same tracks, mirrored. The two plates now differ by 0.3 fF (167.4 and 167.7 fF,
`signoff extract signoff/sampler.toml`).

## Split-path time constant read across a clock edge

The sampler_ramp deck reads the time constant of the split path from the decay of the common-mode
plate after S2F opens. A scratch copy that read it over 20 ns windows gave 21.9 ns, then -22 ns and
11.5 ns over the next two windows at ss_cold, because the clock edges every 20 ns kick vcm, which
the plate is measured against. Over four windows between 4 and 16 ns after S2F's input falls it gave
21.89 to 21.94 ns, so the deck now reads that span only.
