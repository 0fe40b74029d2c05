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

## Shared output node for a cheaper frame

To cut the whole-channel frame's device count, we tried a decoder with one output node for the
DAC. Each group steered its units to a shared node or to vcm (a NAND of its bit and led, an
inverter and two switches), and two static sign switches passed the shared node to pd_p or pd_n.
That took the block from 140 to 87 MOSFETs, and a two-frame copy of the ramp deck at tt went from
106.1 to 92.6 s of CPU (user plus system, GNU time, idle machine, commit abeaa4d with the block
changed), with the same 11,800 accepted time points.

The DAC itself got worse. Every idle group parks on vcm through one switch, but a steered group
now reaches its input through two, so its node must rise when led starts the window. With
minimum-length PMOS sign switches (W = 2 um) the shared node sat 107 mV above pd_p at full scale
and the 16-unit group node 41 mV above its parked level, both in weak inversion. The unit current
spent the first 50 ns charging those nodes, and the charge lost into vcm at the end of the window
left 353.3 fC at code 31 against 359.6 fC (trimdac block bench at tt). NMOS sign switches (W = 4
um) gave back 359.5 fC at tt, but at ss_cold their gate drive from vddl is too small: 320.6 nA at
full scale against 358.4 nA, and 120 nA with pd_p at 0.84 V (ifs_droop_pct 99.5). The gain in
frame cost did not justify a slower DAC with a corner-dependent charge loss, so the decoder keeps
its three switches a group, each on the same single-switch path as the vcm park.
