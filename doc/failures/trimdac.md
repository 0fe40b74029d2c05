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

## Range below 60 mV at ss_cold with iref 20 % low

The DAC's units are mirrored from the bench's iref, so the range follows the reference. With
100 reference units (11.6 nA a unit at tt) and iref at 8 uA, the channel's trim bench at
ss_cold_iref8 gave a range of 58.30 mV against the specification's 60 mV (`signoff sim
sweep/ppgchannel_sweep.toml trim --corner ss_cold_iref8 --samples 0` on 8dc939c, schematic blocks
and extracted sampler core). The range scaled with iref within 0.5 % (73.2 mV at 10 uA), and ss_cold
is where it is smallest, because Cf is 12 % larger there and the bias generator's DAC branch gives
1.05 uA instead of 1.16 uA.

The reference now has 92 units of the same geometry (four instances of m=23), so a unit carries
12.6 nA, 8.7 % more. The trimdac block bench gives 97.6, 86.9 and 110.4 mV at tt, ss_cold and
ff_hot (89.8, 79.9 and 101.6 mV before), and the 31 units draw 391 nA from its 1.16 uA reference,
inside the 0.4 uA of the power budget. The ib_dac branch of the bias generator was not changed.
The reference was first drawn as 23 instances of m=4 and then as four of m=23, which takes 19
MOSFETs out of every whole-channel frame. The nominal figures do not move (the block bench at tt
gives 97.58 mV and 12.608 nA a unit with either), while the mismatch samples draw the reference
from four copies instead of 23.

`make corners` at the four iref corners on e4676e7 then gave 63.37 mV at ss_cold_iref8, 95.78 mV at
ss_cold_iref12, 91.82 mV at ff_hot_iref8 and 139.11 mV at ff_hot_iref12, with every trimmed offset
within 0.95 mV. The trim bench with 10 uA gives 79.52 mV at ss_cold and 115.43 mV at ff_hot
(`signoff sim signoff/ppgchannel.toml trim --corner C --samples 0` on e4676e7), and 97.41 mV at tt
(the search of `make trim27` on e4676e7). doc/corners.md (Production trim records) has the tables.
