Drawn sampler core with S2S's gate tied to S2F's: one sampling edge, as a single bottom-plate switch
.include $ROOT/benches/split/split_bench.inc

* SAMPLER CORE
* Both common-mode switches take g_s2f, so the plate is released at S2F's edge with S2F's charge on it.
Xsmp 0 vcm out_p out_n hold_p hold_n g1_p g1_n g_s2f g_s2f g_s3 g_s4 sampler
Cl_s2s g_s2s 0 20f
