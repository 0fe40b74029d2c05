.subckt drivers vdd vss vcm clk rst_int s1 s2s s2f hold g_rst g_cm1 g_cm2 g_s2f g_s2s g_s3 g_s4
Rstub vdd vss 1G
.ends
