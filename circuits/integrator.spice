.subckt integrator vdd vss vcm pd_p pd_n out_p out_n g_rst g_cm1 g_cm2
Rstub vdd vss 1G
.ends
