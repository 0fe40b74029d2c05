# Drivers: design failures

## Lift reference sagged under the CMFB toggling

The first lift reference was a 1/1 um diode-connected NMOS fed about 3 uA through
res_high_po. While the CMFB boosters toggle at 25 MHz they draw about 4 uA of lift charge
from vlift, more than the bias, so vlift collapsed during the reset phase and recovered
slowly afterwards. Boosted gates came up at 1.84 V and crept to 2.33 V over 1.3 us, and
the rise of g_s2f took 340 ns.

The bias was raised to about 10 uA (res_high_po L = 80 um). Shown by the scratch run of
benches/blocks/drivers.sp at tt with the kit's tt section (ngspice, /tmp).

## Boosted level followed vlift through the frame

With the 10 uA bias the 1/1 um diode still moved by about 0.15 V between the reset phase
and the rest of the frame, because its load current changes with the CMFB toggling. A gate
lifted during the reset phase then rose by 156 mV (g_s2s) as vlift recovered, and g_s2f
peaked at 2.52 V at tt, above the 2.45 V ceiling. The diode was widened to 10/1 um so that
it runs near weak inversion. In `signoff sim signoff/ppgchannel.toml drivers_block
--corner tt` g_s2f then peaks at 2.31 V, and g_s2s still rises by 58 mV over its high
phase (84 mV at ss_cold).

## CMFB phases overlapped

The non-overlap latch first took its feedback from the booster enables. The boosted fall
(0.25 ns) and rise (0.7 ns) then crossed 0.22 V at the same instant, a dead time of -7 ps at
tt. Two slow inverters (0.42/1 um) were added in each feedback path, which gives 0.76 ns at
tt (0.63 ns at ff_hot) in the signoff drivers_block runs.

## Booster internals past the oxide limit

The ramp bench gave gate_stress_v of 2.62 V at ff_hot on the landed drivers, on the gate-drain
pair of the reset booster's pass-gate driver (`signoff sim signoff/ppgchannel.toml ramp --corner
ff_hot`, schematic, 432 s of CPU). The waveforms of the drivers block bench at ff_hot showed two
causes, both in the order of the booster's edges.

- On turn-on, the bottom-plate pull-down let go on the same edge that turned the pass device on,
  and the lift device (gate on the boosted output) could not conduct until the output had risen.
  While Cb shared its charge with the gate load, the bottom plate floated and was dragged to
  -0.76 V, where its junctions clamped it. The pass-gate driver's gate sat at vdd, so it saw
  2.73 V.
- On turn-off, the pass device was still on when the pull-down started, so Cb discharged into the
  pull-down and again pulled its bottom plate below ground.

The booster is now one subcircuit, instanced seven times, with its own break-before-make phases.
dn (the pull-down) and up (the pass and lift phase) never overlap, and up rises only after a slow
inverter's delay. In that gap Mpre drives the gate to vddl, so Cb then gives little charge and the
bottom plate, held by Mbot until Mpass is on, moves by no more than a few tens of mV. Mlift is
driven by logic, so the boost adds about vlift Cb / (Cb + load) on top of vddl. On turn-off, up
falls first, Mbot returns the bottom plate to vss while the gate is isolated, and only then does
dn pull the gate down. Cb is charged to vddl instead of vdd.

Two intermediate versions failed on the drivers block bench at ff_hot (scratch copies of
benches/blocks/drivers.sp with stress measures on every MOSFET):

- Lifting the bottom plate with a logic-driven Mlift, without the pre-drive, lifted the top plate
  before Mpass was on, so the charge device saw 2.23 V from its gate (the gate output, still at
  vss) to its source.
- Adding the pre-drive through a second PMOS in series, gated by up, left that PMOS with 2.05 V
  from gate to drain on turn-off, while the gate was still boosted. Mpre now has its own gate
  signal, nand(on, dn delayed), which is high whenever the gate is boosted.

Mpre sits between vddl and a boosted gate with its own gate at vddl, so it leaks while the gate is
high. At ff_hot the boosted levels fall by up to 160 mV over a 1.4 us high phase (g_s2s_droop_mv
in the drivers block bench). They stay above 2.2 V there, and the leak is negligible at ss_cold.

## Logic edges past the rails at ff

In the same ff_hot run, 375 of the 664 stress measures exceeded 1.98 V, most of them on ordinary
logic. The device list points at three causes.

- The CMFB dead-time inverters (0.42/1 um) had weak output nodes driven by fast edges. The input
  edge coupled through their large gate-drain capacitance and pushed the output 0.45 V past the
  rail, which gave 2.43 V on the next inverter and 2.20 V on the non-overlap NOR. The trim DAC's
  0.5 um decode did the same with the led edge (2.11 V on XMIP_P).
- The enable buffers of S3/S4 and of the S1 bootstrap drove the pass-gate drivers of the
  boosters, whose drains swung below ground. The Miller current pushed the buffer outputs past the
  rail (2.07 V and 2.08 V).
- Every other logic edge overshoots its rail by a few mV to 40 mV, as CMOS edges do, and even the
  bench's clock pin is kicked by its fan-out (1.99 V on the clk inverter). With a 1.98 V supply the
  fan-out of such a node is then over 1.98 V, so no full-rail logic can meet the row at ff.

The dead-time inverters are now starved inverters whose long devices have their gates on the rails
and sit between the input devices and the output, and the trim DAC decode uses 0.15 um devices.
The boosters' ordering keeps their internal nodes within the rails, so the Miller kick into the
enables is small. For the third cause, the logic of the drivers, the S1 bootstrap and the trim DAC
runs between vddl and vssl, which each block makes from its own bleed current across two
res_high_po resistors, about 3 to 6% inside the supply. A fan-out then sees at most the logic
swing plus the overshoot. In the drivers the bleed is the lift reference current (about 13 uA at
tt), so the rails cost no extra current there. The insets at ff_hot are about 70 to 110 mV in the drivers
block bench (rail_inset_top_mv, rail_inset_bottom_mv). A first set of insets near 60 mV left the
bootstrap at 1.975 V at ff_cold, because its enable and gate nodes were kicked by 50 to 70 mV.

## Bootstrap pre-drive leaked at high input levels

A pre-drive PMOS like the boosters' Mpre was first added to the S1 bootstrap. S1's gate rises to
the input plus vddl, up to 1.08 V above vddl, so the PMOS conducted while S1 was closed. At ss_cold
S1's gate-source voltage fell to 1.18 V with the input at 1.08 V (drivers block bench, scratch
copy), against 1.45 V at 0.52 V. The bootstrap has no pre-drive now. Its load is only S1's gate,
so Mchg (3 um) feeds most of the gate charge from vddl while Mbot (4 um) holds the bottom plate,
and Mbot lets go one delay after up rises.

## S3 at its gate-drain limit at ff_cold

With the new boosters the boosted levels are higher than before, because Cb only adds the lift
on top of a gate already at vddl. The ramp bench at ff_cold then gave 1.983 V from gate to drain
on S3 (n side) at the start of a full-scale hold (`signoff sim` of the ramp bench at ff_cold with
a copy of sweep/ppgchannel_sweep.toml that adds the ramp bench, schematic). S3 and S4 close on the
same edge, and S4 pulls the signal plate from out_n to vcm, so the floating common-mode plate (S3's
drain) drops by about a quarter of a volt before S3 ties it to the held node. The S3 booster's Cb
is now 9 um on a side instead of 17, which lowers g_s3 by about 0.14 V. The same run then gave
1.926 V (Mpass of the S1 bootstrap), with S3 at 1.892 V. S3 + S4 at ss_cold went from 797 to
1077 Ohm against the 5 kOhm budget (drivers block bench).

## Boosted gates low at 1.62 V with the drawn core

The crossed corners (sweep/crossed.toml, doc/corners.md) run the drivers block bench with the
extracted sampler core. At every 1.62 V corner it misses the edge and S3 plus S4 budgets, or
loses its S3 edge measure altogether. Two causes come from the core's gate wiring, which the
schematic core does not have:

- g_s3 carries 40 fF of wiring, 15 fF of it to g_s2s. The S3 booster has the smallest Cb
  (9 um a side), so its level drops from 2.08 to 1.83 V at ss, 1.62 V, -20 C with res and cap
  low (scratch copies of the bench deck with each core).
- g_s2f and g_s2s run side by side with 15.3 fF between them. When S2F opens, g_s2s dips by
  about 0.26 V for some 10 ns, and the S2S booster's bottom plate drops with it because Mlift
  holds it weakly. The dip falls at the moment S2S alone holds the common-mode plate.

At 1.62 V and 85 C a third cause adds to these, with either core: vlift falls to 0.6 to 0.7 V at
ff and the boosted gates droop by 0.15 to 0.3 V while high, so the reset switch reads 233 to
327 Ohm against its 200 Ohm budget. The same deck at the locked ss_cold with the extracted core
also misses the edge budget (S3 rises in 4.1 ns).

The drivers were redesigned for all three causes (doc/switches.md). Every booster now charges and
lifts from vreg, a reference regulated from vcm, so the boosted level no longer moves with the
supply or the NMOS threshold. A PMOS lift holds each bottom plate at vreg while the gate is high,
which keeps g_s2s within about 0.1 V when S2F opens, and Mpre, which leaked at 85 C, is gone. The
attempts on the way are below.

## Self-timed lift too weak

The first cell of the redesign lifted the bottom plate with an NMOS whose gate was the boosted
output, as in S1's bootstrap, and released Mbot on the same enable that turned Mpass on. The lift
device then had only the voltage across Cb (about 0.9 V) from gate to source, with its source
raised to vreg, so the gates rose in 4 to 7 ns at tt. While Cb first shared its charge with the
load, nothing held the plate, and it fell to -0.56 V, which put 2.25 V across Mxdn
(scratch copy of benches/blocks/drivers.sp at tt, extracted core). The lift is now a PMOS from
vreg, which has all of vreg from gate to source and no body effect.

## Lift and hold on the same enable

With the PMOS lift and Mbot both on enb, the plate still dipped to -0.3 to -0.5 V while Cb shared
its charge, and Mxdn, whose gate was at vddl, saw 2.17 V at tt. Giving the lift a head start
instead (en on vreg, lift on enb) let the plate rise before Mxdn had pulled pgate down, so Mpass
stayed off, g_rst never rose and Mchg saw 2.0 V. The order is now fixed by two inverters in the
cell: en turns Mpass on while Mbot still holds the plate, and liftb, one slow inverter later, hands
the plate to Mlift. Both inverters run from vreg, so Mxdn and Mbot see at most vreg plus the small
dip that remains (drivers_stress_v 1.70 V at ss_cold and 1.89 V at ff_hot, where the s1 receiver
sets it).

## Charge fed back through Mchg

With Mpass at 2 um for the CMFB boosters the gate lagged the top plate by up to 0.9 V during the
lift. Mchg, whose gate is the boosted output, then conducted from the top plate back into vreg,
and the CMFB gates rose in 3 ns at tt. Mchg is 0.5 um by default, and Mpass and the lift are
wider. The CMFB boosters, whose Cb must be recharged within a half tick, later took a 2 um Mchg
(below).

## Inverters on a 1.2 V vreg too slow at ss_cold

With vreg at 1.2 V and Cb about nine times each load, the two inverters of each cell ran from
1.2 V against thresholds near 0.7 V at ss_cold, and the lift PMOS had only 1.1 V from gate to
source. The gates rose in 2.9 ns (reset) and 3.6 ns (CMFB) at ss_cold. vreg was raised to 1.3 V
and Cb cut to about twice each load, which keeps the level near 2.2 V, and the edges at ss_cold
came down to 1.25 ns.

## Regulator rang after the reset phase

The first reference had a 3 uA divider and a 1.5 uA error amplifier. vreg fell by 70 mV while the
CMFB boosters toggled and then rang between 1.07 and 1.21 V over a microsecond, because the output
pole sat close to the loop's crossover at light load. The divider now draws 10 uA, which keeps the
pass device's transconductance and the output pole up, and the amplifier's tail 3 uA.

## Cascode gate on vddl

When S2S opens, the core's wiring kicks g_s3, which is low, a few tens of mV below vss. The pull-down
cascode, whose gate was on vddl, then saw 1.915 V from gate to drain at ff_hot. Its gate is now on
vreg.

## S2F and S2S delayed or slowed

At ss_cold_hv_rchi the S1 bootstrap reached 1.985 V (bootstrap_stress_v) at the first S1 edge of
the frame, on the gate-source pair of its Mpass, whose pgate overshoots its vddl while S1's gate is
kicked below vss. Two changes to the S2F and S2S boosters were tried and reverted:

- An RC delay of about 2 ns on s2f and s2s raised the same figure at the locked ff_hot from 1.916
  to 1.951 V and at tt from 1.752 to 1.808 V.
- Halving the lift and pass widths of the two boosters lowered it to 1.949 V at ss_cold_hv_rchi,
  but S2F then rose in 2.9 ns there.

The two changes moved the figure by tens of mV in opposite directions at different corners. The
overshoot belongs to the bootstrap, so the drivers keep their edges and the figure stays open
there (doc/switches.md).

## g_s2s stepped down when S2F opened

With the stiff PMOS lift alone, g_s2s still fell by 188 mV at ss_cold when S2F opened (scratch copy
of the drivers bench, extracted core), because g_s2f fell in 0.35 ns across the core's 15.3 fF and
the boosted node has no DC path to recover. S2F's pull-down is now 1 um wide, so g_s2f falls in
about 1 ns and g_s2s moves by 108 mV. The core's layout, which could shield the two nets, was not
changed.

## CMFB level set by the bench's load

The CMFB boosters were first sized against the drivers bench's 60 fF on each CMFB gate. The
integrator's eight refresh switches are 1/0.15 um, about 10 fF per phase, so in the channel the
boost ratio rose towards 2 and g_cm1 reached 2.51 V. A 3 us copy of benches/startup.sp at ss_cold
then gave 2.004 V on the refresh switches XM17 and XM21 (gate to source, with cmfb_ref still low),
against 1.98 V. Each CMFB gate now carries a fixed 40 fF MIM inside the drivers, with Cb of 14 um a
side, a 2 um Mchg so that Cb is recharged within a half tick, and 14 pF on vreg. In the bench the
CMFB level is then about 2.03 to 2.13 V, and at 1.98 V the bench's 90 % threshold (1.78 V) sits
close to it, so the CMFB rise is the slowest edge there.

## CMFB rise at ss_cold_hv_rchi

With the fixed load, the crossed corner ss_cold_hv_rchi (ss, 1.98 V, -20 C, res and cap high)
misses the edge row: g_cm1 rises in 2.67 ns and g_cm2 in 2.11 ns from 10 to 90 % of the supply,
against 2 ns (`signoff sim sweep/crossed.toml drivers_block --corner ...`, commit 7dff22d). The
rise there is a ramp of about 0.55 V/ns up to the 1.78 V threshold. Three changes were tried in
scratch copies of that run and none passed:

- Cb of 19 um a side, 80 fF of fixed load, a 3 um Mchg and wider pass and lift devices raised the
  CMFB level in the bench to 2.27 V, and g_cm1 still rose in 2.67 ns.
- Sizing the slow inverter that drives liftb with the lift gave 2.65 ns.
- Halving the RC of the dead-time delay, which sharpens the CMFB enables, gave 2.55 ns and cut
  the dead time at ff_hot to 0.54 ns.

The edge stays open at that corner. At the 1.62 V corners, at the locked corners and at the other
1.98 V crossings the CMFB gates rise within 1.6 ns.

## Reset gate not driven from power-up

The first frame after rst_n held 41.66 mV at zero charge against 7.69 mV in the seventh, 10.19 %
of held full scale (start-up bench at tt, commit 05f872f). Each booster lifts its gate only on an
edge of its enable, because Cb is charged only while the gate is low. The sequencer asserts rst_int
from power-up on, so the reset booster saw no edge until tick 39 of the first frame, g_rst sat at
0.48 to 0.59 V while rst_n was low, and Cf kept what power-up and the dark current left on it.

A cross-coupled pump on g_rst (keeper in circuits/drivers.spice) now holds the gate near
vcm + vreg whenever rst_int is asserted outside hold. Five versions were run before it, on a
drivers-only scratch deck from power-up with the RTL sequencer and then on the start-up and ramp
benches at tt, ss_cold and ff_hot:

- With the bottom plates driven by plain inverters, one plate rested high while the integrator
  integrated. Its top emptied into the low gate through the output well, which sat on g_rst, and
  the next reset pulled it to -0.6 V. An output device then saw 2.56 V at tt.
- With both plates resting low, the tops still drained to about 0.43 V through the same junctions,
  so the booster's next lift put 1.94 V across an output device at ff_hot. The output well now
  follows the higher top plate.
- The keeper holds g_rst near 2.05 V, below the booster's own level, and at power-up the booster's
  pass device had its gate pushed up to 1.43 V. At the first turn-off the 6 um pull-down emptied
  the gate in 0.12 ns while Cb's top plate stayed up, and the booster's charge device saw 1.96 V at
  tt. The pull-down is now 2 um, so the gate falls in 0.2 to 0.3 ns and the top plate follows.
- A pump that ran in hold moved the held value by up to 6.4 uV 200 ns after the hold edge at tt,
  against 1.2 uV. Resting it in hold with both plates low let a top charge to g_rst through its
  output device, and the restart then took it to 2.8 V (2.53 V on a charge device at tt). The
  pump now rests in hold with one plate up, the state it holds for every half tick.
- Deriving one plate's drive from the other's left both plates high for a gate delay, which took
  about 10 ns at ss_cold, and an output device saw 2.24 V there. The two drives now come from
  pclk and pclk_b, so bot_b falls one gate before bot_a rises.

The keeper and its clock add 18 MOSFETs. Two ramp runs at tt side by side gave 17.0 s of CPU a
frame against 16.2 s for the landed drivers.

The boost reference settles about 1.5 us after a fast supply ramp at ss_cold, and the keeper
only pumps once vreg is near 0.9 V. With a 20 ns ramp and rst_n 1 us later, g_rst was still
1.61 to 1.69 V at the release at ss_cold and the first frame was 0.32 % off, and with a 1 ns step
and rst_n 0.3 us later it failed at three corners (`make powerup`). With rst_n 2 us after a 20 ns
ramp every corner holds it, so the datasheet asks for rst_n low for 2 us after the supply is up.
