Drawn sampler core with the split bottom-plate switch: zero and full-scale frames
.include $ROOT/benches/split/split_bench.inc

* SAMPLER CORE
Xsmp 0 vcm out_p out_n hold_p hold_n g1_p g1_n g_s2f g_s2s g_s3 g_s4 sampler
