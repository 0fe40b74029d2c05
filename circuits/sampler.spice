.subckt sampler vdd vss vcm out_p out_n hold_p hold_n s1 g_s2f g_s2s g_s3 g_s4
Rstub vdd vss 1G
.ends
