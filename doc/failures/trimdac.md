# Trim DAC failures

## Full-scale charge read high at ff_hot

The first bench held pd_p and pd_n with ideal voltage sources and used the default
trapezoidal integration with a 1 ns step. At ff_hot it printed qfs_fc = 368.6 fC
against 360.4 nA for 1.0 us (360.4 fC). The current in the pd sources rang from sample
to sample after every switch edge, and the `integ` measure on those points gave 8 fC
too much. Scratch reruns with 100 Ohm in series and the trapezoidal method gave 364.6 fC at a
1 ns step and 360.1 fC at 0.1 ns, so the DAC itself was not at fault.

The bench now feeds pd_p and pd_n through 100 Ohm and runs with `method=gear`. With a
1 ns step it gives 360.2 fC at ff_hot, within 0.2 fC of the 0.1 ns run. Shown by
`signoff sim signoff/ppgchannel.toml trimdac_block --corner ff_hot` before and after
the change.
