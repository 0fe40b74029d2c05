* SWITCH GATES
* Boosted gates are held at their high level by DC sources. S1 gets its logic input, and its
* bootstrap capacitor gets a DC path in channel.inc.
Vg_rst g_rst 0 {boost*rst_on}
Vg_cm1 g_cm1 0 {boost*cm1_on}
Vg_cm2 g_cm2 0 {boost*cm2_on}
Vg_s2f g_s2f 0 {boost*s2f_on}
Vg_s2s g_s2s 0 {boost*s2s_on}
Vg_s3 g_s3 0 {boost*hold_on}
Vg_s4 g_s4 0 {boost*hold_on}
Vs1 s1 0 {vdd*s1_on}

* DAC RETURN
* The DAC units return their DC current through these inductors. Through 1 GOhm alone the
* five units would drive the outputs 58 V apart. 10 GH crosses 1 GOhm at 0.016 Hz.
Lfeedback_p pd_p out_n 10G
Lfeedback_n pd_n out_p 10G
