Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below names the case that fails, how severe it is, what was changed, and the test or run
that covers it now. Every named bench runs in ``make check`` unless the row says otherwise. Figures
in the status column come from the ``make check`` run that the README's results table reports, with
the drawn sampler core extracted (capacitance only) and the other blocks as schematics, unless the
row names another run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - The lightest loop load is the reset phase with S1 open (ticks 39 to 49), about 1.7 pF of
       common-mode load per side against 5.3 pF while integrating, so a CMFB set for the integrate
       phase drops to about 29 degrees there. Tick 37 is also light.
     - high
     - Both loops are measured in every switch state and compensated for the lightest.
     - stb bench (pm_dm, pm_cm), each state printed
     - met: worst state 70.3 / 66.7 degrees (dm / cm) at tt, 69.1 / 65.5 at ss_cold, 71.7 / 67.3 at
       ff_hot
   * - DR2
     - In the .ac and .noise decks the integrator inputs, the CMFB control node and the held node
       float in some states, so the operating point drifts to a rail.
     - high
     - Bench-only DC paths open in band (1 GOhm across each Cf, a bias source behind 1 GOhm across each
       sense cap, 1 GOhm from the held node); the deck fails when the output common mode is more than
       5 mV from vcm.
     - stb and noise benches
     - covered: both decks stop on a bad operating point; worst output CM error 1.9 mV
   * - DR3
     - A CMFB refreshed once per frame, and not at all while rst_n is low, leaves 27 to 65 mV of
       common-mode error 20 us after power-up.
     - high
     - The drivers toggle the CMFB phases on every tick of the reset phase and while rst_n is low; Cr is
       at least Cc/2; the CMFB reference comes from a replica branch.
     - startup bench (startup row); the ramp bench prints the common mode of its first measured frame
     - met: 0.83 mV at tt, 3.63 mV at ss_cold, 1.13 mV at ff_hot; first measured frame at 796 to 797 mV
   * - DR4
     - The sampler inverts, so a reversed photodiode or a dropped sign gives -333 mV, a model off by twice
       full scale and a trim search that runs to an end code.
     - medium
     - The photodiode orientation and every sign are fixed in the signal chain; the trim search takes the
       DAC's direction from two codes.
     - ramp bench (convert rows); tests/test_trim.py with both DAC polarities; the model's sign in
       tests/test_model.py
     - met: held full scale +321.4 mV at tt; both polarities pass in pytest
   * - DR5
     - Mid-rail switches barely conduct at ss_cold (a 10/0.15 um transmission gate measured 5.7 kOhm at
       0.8 V), so S1 cannot track, S2S cannot drain S2F's charge and the held node cannot settle.
     - high
     - Gates of the vcm-level switches are boosted, S1 is bootstrapped, S3 is boosted.
     - ramp bench (inl, settle); drivers_block bench at three corners, doc/switches.md
     - met for INL and settling (0.011 % and 0.024 mV worst); switch table in doc/switches.md
   * - DR6
     - At ss_cold the input pair sits at 0.76 V common mode, so a small pair pushes the tail into triode.
     - medium
     - A large weak-inversion pair and a tail with at least 50 mV of saturation margin at ss_cold.
     - stb bench (tail_margin_mv at each corner)
     - met: 111 mV of tail margin at ss_cold (inputs at 0.8 V)
   * - DR7
     - A reset switch of 1 to 3 kOhm puts a pole-zero pair at crossover and takes about 11 degrees.
     - medium
     - The boosted reset switch stays under 200 Ohm at every corner; the stb bench uses the real switch.
     - stb bench (pm_dm); integrator_block bench
     - met: reset switch 12/0.15 um, 109 Ohm at ss_cold (drivers_block, ``make blocks``); 70.3 degrees
       at tt in the worst state
   * - DR8
     - The first noise budget left out the trim DAC's shot noise and the OTA's 1/f noise, and carried the
       reset noise at half its value.
     - high
     - Sign-magnitude DAC with unselected units dumped to vcm; large pair and sinks; corrected budget;
       photodiode shot noise reported apart.
     - noise bench, term by term
     - met with the estimate corrected under R4: 101.8 uV at tt and 119.3 uV at ff_hot (the
       landed 87.5 and 100.8 uV carried the reset term with a gain of one)
   * - DR9
     - A trim search that restarts from power-up for every bit costs about 1,300 frames in CI.
     - high
     - One ngspice session a search, one frame per step, continuing the transient.
     - trim bench (prints its frame count); CI duration in the README
     - met: 9 frames per search (7 for a mismatch sample), one session; CI 34 minutes (see DR11)
   * - DR10
     - The trim range can fall below 60 mV at ss_cold, where Cf is 12% larger and mirrored units lose
       current.
     - medium
     - 31 units of one geometry, now 12.6 nA from 92 reference units (98 mV nominal) so that the
       range keeps 60 mV with iref 20 % low; the trim_range row holds it at every corner.
     - trim bench (trim_range); make corners at the iref corners
     - met: 79.5 mV at ss_cold, 63.4 mV at ss_cold with iref at 8 uA (doc/corners.md, Production
       trim records)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R2.1
     - A gate boosted to vcm + vdd sits at 2.78 V at ff_hot. S3 closes onto hold_n near 0.63 V and sees
       2.15 V from gate to source, and the reset switch and S4 close onto nodes near 0.52 V and see
       2.26 V, past the 1.98 V device limit. No bench printed a gate voltage.
     - high
     - The boosted gates lift their bottom plate to a local 0.6 to 0.8 V reference instead of vcm, so the boosted level settles at about 0.9 (vdd + vlift), 2.42 V at most at ff_hot (doc/switches.md). The ramp bench measures every MOSFET of the five blocks and the project adds the row gate_stress (1.98 V).
     - ramp bench (gate_stress row of the project's own configuration)
     - met with R1 below: 1.799 V at tt, 1.873 V at ss_cold, 1.961 V at ff_hot
   * - R1
     - The boosters put up to 2.43 V (tt), 2.21 V (ss_cold) and 2.62 V (ff_hot) across thin oxide, on
       the pass-gate drivers inside each booster, and 2.17 V at ss_hot and 2.62 V at ff_cold.
       Ordinary logic edges at ff_hot also passed 1.98 V.
     - high
     - One booster cell, instanced seven times, that holds its bottom plate until the pass PMOS is on
       and releases the gate in the reverse order, with a pre-drive to vddl; the S1 bootstrap uses the
       same order. The logic of the drivers, bootstrap and trim DAC runs on rails 60 to 110 mV inside
       the supply, because any full-rail edge overshoots a 1.98 V supply (doc/failures/drivers.md).
     - ramp bench (gate_stress); drivers_block bench prints every device's stress (``make blocks``)
     - met: 1.799 V at tt, 1.873 V at ss_cold, 1.961 V at ff_hot; 1.637 V at ss_hot and 1.979 V at
       ff_cold in the corner sweep (doc/corners.md). Every switch keeps its on-resistance budget at
       ss_cold (doc/switches.md)
   * - R2
     - CI took 45 minutes against the 30-minute aim, before the layout, the model and the flow.
     - medium
     - The 1 MS/s stretch row runs at tt in CI and at its other corners in the corner sweep; the block
       benches left ``signoff run`` for ``make blocks``; see DR11.
     - README CPU table
     - see DR11
   * - R3
     - On the sampler block bench the split switch and a single switch gave the same INL within
       0.0001 %, because the injection is common mode on a symmetric bench, so the technique's benefit
       shows in no row.
     - medium
     - The datasheet shows what the split buys where it acts, and the model carries the injection.
     - datasheet plot and the model's injection term
     - met: the model carries the injection as a cubic in the held voltage, fitted on the
       extracted core with its drivers (c0 -0.17 uV, c1 -0.0136, c2 -2.1e-4 /V, c3 3.2e-4 /V2 at tt,
       ``signoff sim signoff/ppgchannel.toml model --corner tt``). The datasheet's split-switch plot
       (``make split-records``, extracted core with S2S as drawn and with its gate tied to g_s2f) shows
       the common-mode plate's step after release at -0.39 mV against -2.63 mV at tt, and the core's
       three-level INL at 0.0008 / 0.0014 / 0.0006 % against 0.0072 / 0.0066 / 0.0079 % at tt /
       ss_cold / ff_hot; over eight mismatch seeds at tt the INL is 0.0007 to 0.0009 % against 0.0072 %
       and the held offset's spread 10.1 uV against 11.8 uV
   * - DR11
     - The CI budget leaves out the planted faults, both extractions, the start-up row's 20 us and a
       two-frame power deck; the real sum is about 17,300 s of CPU, 36 minutes on 8 cores.
     - medium
     - Faults aimed at short benches (stb, the core's LVS, the model's gain deck, the logic bench); a
       trim mismatch sample runs no range frames; the README records the measured CPU of every bench
       and corner and the wall time.
     - README CPU table
     - missed aim: 3,131 s (52.2 minutes) of wall time on 8 cores and 25,789 s of CPU in bench runs
       in the last recorded run, with the model, logic and flow benches and four faults. The same
       benches took about twice the CPU of the run before on the same circuits (README). Each
       whole-channel frame costs about 2.3 times what it did before the boosters of R1, and the
       twelve trim mismatch samples are a third of the CPU

Drawn sampler core
------------------

The rows below cover the entries of the review of the plan for the drawn core. Their figures come from
the extracted core (capacitance only), in the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR12
     - A layout slip that LVS passes changes only capacitances, which no row sees: endpoint INL removes
       linear capacitance, even-order terms cancel between the sides, and an extraction has no
       gradients. The gate-stress probes of the ramp deck name the core's inner nets, which only
       labels in the top cell keep under a layout fault.
     - medium-high
     - The layout fault is a slip that LVS sizes catch: a dummy of the Cs array wired as a ninth Cs_p
       unit (4.5 pF against 4.0 pF). Every port and every inner net that a bench probes (cm, sig, r1m,
       r1 of both sides) is labelled on metal in the core's top cell.
     - [[fault]] dummy_joined_to_cs in signoff/sampler.toml; ramp, stb and noise benches on the
       extracted core
     - met: the fault is caught by LVS, 1956.9 um2 of Cs_p in the schematic against 2201.5 um2 in the
       layout (``signoff run signoff/sampler.toml``, SIGNOFF PASS); the ramp bench resolves every
       gate-stress probe on the extracted core at the three corners (held full scale 321.4 mV, INL
       0.0012 %, settling 0.0013 mV at tt)
   * - DR13
     - A circuit fault that acts through a model parameter is followed by the model, because the model
       bench measures its parameters from the same faulty blocks, so agree_pct does not move. A cascode
       slip taking the OTA from 75 to 69 dB moves the held gain by 0.06 %, which no row sees.
     - medium
     - The model bench prints its parameters, and a row of the project's own holds the integrator's DC
       gain over the swing to 75 dB at every corner; the model's circuit fault lowers that gain.
     - model bench and the project's row ota_gain (gain.ota_gain_min_db, the model's gain deck, at least 75 dB at every
       corner); [[fault]] nmos_cascode_short_length in signoff/ppgchannel.toml
     - met in ``signoff sim signoff/ppgchannel.toml model`` runs: 83.0 / 82.2 / 82.2 dB at tt /
       ss_cold / ff_hot, 77.3 dB at ss_hot in the corner sweep. With the fault's 0.15 um NMOS
       cascodes the gain falls to 72.2 / 73.4 / 68.8 dB at tt / ss_cold / ff_hot, while agree_pct stays at
       0.060 %
   * - DR14
     - Each R1 segment carries its own res_high_po contact head, so two segments sized as halves of one
       2.3 um resistor give about 4.2 kOhm at tt, and the split path's time constant nears its
       26.7 ns budget at ss_cold. LVS compares no resistor body, so the mismatch passes in silence.
     - low-medium
     - Both segments are written in the schematic too, each 0.35/0.665 um with its head counted, and the
       split path's time constant is measured on the extracted core.
     - sampler_ramp bench (split_tau_ns, the decay of the common-mode plate after S2F opens)
     - met: 21.8 ns at ss_cold against 26.7 ns (a third of the 80 ns from S2F to S2S); 18.2 ns at tt,
       15.2 ns at ff_hot (``signoff run signoff/sampler.toml``, extracted core)

Third review
------------

After the whole specification was signed off, the landed channel was reviewed again by running its
noise, stability and drivers benches and reading its circuits and measurement code, and the plan's
new sections (noise budget, CI budget, ambient mode) were read by one more reviewer by hand
calculation. R4 to R10 concern the landed channel and DR15 to DR19 the plan. Entries that belong to
work not yet built say so in the status column; their parts stand in signoff/pending where the
specification names them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R4
     - The noise estimate carried the noise frozen at the reset release with a gain of one. The
       summing node's charge lands on Cf once the loop pulls the node back, so the output moves by a
       times the frozen voltage, a = C_sum/Cf (about 2.9 at tt with the pads). The landed 87.5 uV at
       tt and 100.8 uV at ff_hot were low.
     - high
     - The estimate carries the frozen charge through a, measured at each corner, and takes the
       OTA's noise as one source seen at release and at sample (doc/noise.md). A transient step
       deck checks a. The integrator's sources and sinks run at about half their transconductance
       and 2.6 pF across the outputs narrows the reset loop's bandwidth.
     - noise bench (noise row; charge_gain_a and charge_gain_a_step printed, the bench fails when
       they differ by more than 10 %); noise at ss_hot, ff_cold and the crossed corners
       (``make corners``, ``make crossed``)
     - met: 101.8, 87.9 and 119.3 uV at tt, ss_cold and ff_hot (``make check`` run of 3952115;
       115.0, 97.9 and 136.3 uV for the landed integrator with the corrected estimate), at most
       119.3 uV over ss_hot, ff_cold and the eleven crossed corners (``signoff sim`` runs of
       c6be812, the same circuits); a is 2.875 from the AC probe and 2.874 from the step at tt
   * - R5
     - Gate stress was measured from 2.14 us on in the ramp deck only, so power-up and rst_n low were
       never measured and the sequencer's kit cells never.
     - medium
     - The start-up deck measures every MOSFET of the analog blocks from time zero, held by the
       project's row gate_stress_startup; the power deck measures the sequencer's kit cells, whose
       figure is printed for the datasheet and held by no row, because the kit's cells run on the
       supply as the kit delivers them.
     - startup bench (gate_stress_startup); power bench (seq_stress_v, printed); ``make crossed``
       (start-up at five crossings, 1.94 V)
     - met: gate_stress_startup 1.855, 1.944 and 1.941 V at tt, ss_cold and ff_hot (``.ci/run`` of 82d7733, extracted core);
       1.855 to 1.925 V at the five crossings of ``make crossed``. Open against the plan's 1.94 V
       over the sweep: the S1 bootstrap (up to 1.962 V at the 1.98 V crossings, drivers bench) and
       a CMFB refresh switch in the ramp at ss_cold (1.944 V), in signoff/pending
   * - R6
     - The drivers miss their own budgets at every 1.62 V crossing of the ranges: S3's booster with
       the drawn core's wiring, g_s2s dipping when S2F opens, and the lift falling with the NMOS
       threshold at 85 C.
     - high
     - One boost reference vreg regulated from vcm (about 1.3 V), so the boosted levels follow
       neither the supply nor a threshold; one 12-MOSFET booster cell whose PMOS lift holds the
       bottom plate stiffly; a slower S2F fall; Cb sized with the core's wiring (doc/switches.md).
     - drivers bench on the extracted core (``make blocks``, ``make crossed``), thresholds as
       fractions of the supply; the whole channel at five crossings (``make crossed``)
     - met at the three corners and at ten of the eleven crossings: reset switch at most 159 Ohm,
       S3 plus S4 at most 2.11 kOhm (bdc7be6), g_s2s dips 108 mV at ss_cold (0.26 V before). Open:
       g_cm1 rises in 2.55 ns at ss_cold_hv_rchi against 2 ns (three attempts in doc/failures/drivers.md,
       crossed_cmfb_edge in signoff/pending)
   * - R7
     - A 2 us whole-channel frame costs 125 to 137 s of CPU, so CI needs about 26,000 s, about 3.6
       hours on a 2-core machine.
     - high
     - KLU in the whole-channel decks; the drivers from 217 to 119 MOSFETs; the frame's CPU and time
       points printed; user and system time in the CPU table.
     - the ramp bench (frame_cpu_s, frame_points); README CPU table
     - met: the ``.ci/run`` of a3440b0 took 3,569 s of CPU and 8.7 minutes on 8 cores, 16.0 s a
       frame at tt; the earlier 11,463 s (66c8df2) were taken on a machine about three times slower
   * - R8
     - The ss_cold INL of 0.011 % is one frame's outlier, not a bow, and the INL is printed finer than
       the simulator has been shown to resolve.
     - medium
     - Find the outlier's cause and record the held value's resolution with tighter tolerances.
     - a ramp at tt with reltol = 1e-4 against the default, and a three-level deck around 0.75 pC at
       ss_cold (doc/corners.md, Resolution of the held value)
     - covered: INL is resolved to about 5 uV (0.0015 % of full scale) and full scale to about
       0.1 mV; the 0.75 pC level does not stand off its neighbours (-1.0 uV, -7.8 uV with the tighter
       tolerance) and the delivered charge is straight within 1 aC, so the -33 uV belonged to that one
       run, whose cause was not pinned down
   * - R9
     - The trim range with iref 20 % low at ss_cold and a trim taken at 27 C and kept over -20 to 85 C
       were never run.
     - medium
     - Both recorded: iref as a deck parameter with corners at 8 and 12 uA in the corner sweep, and
       a search at tt whose code is held at eight other corners.
     - make corners (IREF_RUNS) and make trim27 (doc/corners.md, Production trim records)
     - met: the range kept 60 mV after the DAC's reference went to 92 units (58.3 mV before, 63.0 mV
       after, at ss_cold with 8 uA, ``make corners`` on 176b918); the code of 27 C holds within
       0.89 mV at eight corners (``make trim27`` on 176b918); noise and start-up meet their rows
       at 12 uA. The start-up gate stress of 1.998 V at ff_hot with 12 uA (bias generator, NMOS
       cascode branch) seen on e4676e7 is 1.919 V with the bias generator of the OTA's cascode change
   * - R10
     - On a fresh machine ``make`` failed until requirements.txt was installed by hand, the README had
       no quick start, and ``make`` printed nothing for 23 minutes.
     - medium
     - ``make`` and ``make check`` install requirements.txt themselves; the README opens with a quick
       start; ``make`` prints a line as each stage starts and ends with the ramp's four rows.
     - ``make`` on a fresh clone with HOME empty (10.4 minutes, ending with the ramp's four rows); ``.ci/run`` on a fresh clone
     - met
   * - DR15
     - In the ambient frame the photocurrent biases the diode whichever way the chopper points, so
       each connection from park takes charge from the first window: 1.6 mV held at 0.8 uA, six times
       the ambient rejection row.
     - high
     - Two connections a frame, one beginning straight and one crossed, windows bounded by the
       opening edges.
     - not covered yet: the ambient mode is not built
     - open
   * - DR16
     - Parking the photodiode removes 9 pF per side from the summing nodes and leaves the reset loop
       with almost no margin in the parked hold ticks.
     - high
     - A capacitor of the diode's size replaces it while parked; the stb bench lists every chopper
       state.
     - not covered yet: the ambient mode is not built
     - open
   * - DR17
     - The chopper's edges reach the output through 2 C_d/Cf to 4 C_d/Cf, so the ambient frame's
       estimate comes to 130 to 160 uV at ff_hot.
     - medium-high
     - The budget carries the edges at these gains, and the main frame must first reach its target.
     - noise bench; the ambient frame's own estimate is not built yet
     - open: the main frame's estimate is 101.8 uV at tt and 119.3 uV at ff_hot, against the
       95 uV that the ambient frame's budget assumes
   * - DR18
     - The CI budget left out the ambient bench, the model's ambient run and an ambient fault:
       16,400 to 17,500 s of CPU.
     - medium
     - A frame at most 40 s of CPU, the ambient runs and fault counted, CI at most 12,000 s.
     - not covered yet
     - open
   * - DR19
     - amb is taken at a frame boundary but the trim code drives the DAC at once, so a host that
       writes both in mid-frame gives a frame with two codes.
     - low-medium
     - The sequencer loads amb and the trim code at the same frame boundary.
     - not covered yet: the ambient mode is not built
     - open

Fourth review
-------------

After the noise change, the landed channel was run again on the extracted core: noise, model,
trim, start-up and ramp benches at ss_hot and ff_cold, the stb bench without the cascode
decoupling capacitor, a ramp with the charges in another order, and a short start-up deck at
ss_cold with vcm and the CMFB nodes written out.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R11
     - From power-up a CMFB refresh switch saw 1.987 V at ss_cold. The cause was not the CMFB
       phases' gap: the ADC load's first reset, with the held nodes still near 0 V, dumped about
       3.1 pC into vcm's 100 Ohm source and pulled vcm from 0.800 to 0.417 V, and the closed
       refresh switches carried the dip to cmfb_ref.
     - high
     - 40 pF of MIM decoupling on vcm inside the integrator, sized from that charge
       (doc/failures/gate_stress.md); the CMFB boosters' level set by vreg and a fixed gate load;
       the vcm pin's requirements in the datasheet.
     - startup bench (gate_stress_startup); ``make crossed``
     - met: 1.855, 1.944 and 1.941 V at tt, ss_cold and ff_hot (``.ci/run`` of 82d7733, extracted core); vcm falls to 0.749 V at
       the first reset at ss_cold (7 us scratch copy of the start-up deck)
   * - R12
     - The OTA's smallest gain over the swing is 72.3 dB at ss_hot, below the budget's 75 dB.
     - medium
     - The cascodes' headroom restored: PMOS cascodes 210/1.75 um, NMOS cascodes 80/2 um, the fixed
       sources at 8/3 um fingers, the bias replicas following, and the PMOS cascode bias branch at
       10 uA so that the larger gates settle at power-up (doc/failures/integrator.md).
     - stb bench at ss_hot (``make corners``) and at the crossings (``make crossed``); the gain
       bench (ota_gain) at the three corners
     - met: 76.56 dB at ss_hot and 76.27 to 76.57 dB at the three 1.62 V, 85 C crossings (stb bench
       on 69afe8b), 77.11 dB in the model's gain deck at ss_hot (``make corners`` on 176b918);
       noise at most 122.3 uV and both phase margins at least 63.9 deg at every corner run
   * - R13
     - The model reads 0.28 to 0.31 mV above the transistors at every level since the noise change.
     - medium
     - The term was the dark charge: the integrate loop and the S2S path lag the dark current's
       ramp, so Cs holds 40.85 ns less of it at tt than the 31-tick window gives. The model takes
       that lag (dark_lag) from a dark deck of the integrator released from reset with the sampler
       tracking, at each corner (doc/failures/model.md).
     - model bench (model_agree; dark deck, dark_lag_ns printed)
     - met: agree_pct 0.0365 % at tt (``signoff sim signoff/ppgchannel.toml model --corner tt
       --samples 0`` on af1f8bb, model against schematic blocks and the extracted core), 7.707 mV
       against 7.687 mV at zero charge; the rest is a 0.10 mV difference of the held span. On the
       final circuits ``make corners`` (176b918 and later, model bench with the transistor transfer
       at ss_cold and ff_hot) gives 0.027 % at ss_cold and 0.038 % at ff_hot (doc/model_records.md)
   * - R14
     - The sequencer's kit cells pass 1.98 V at their edges, and the plan did not say whether the
       gate-stress rows hold them.
     - low
     - The rows hold every MOSFET that the IP sizes or drives; the kit's cells run on the supply as
       the kit delivers them, and their figure is printed with that reason.
     - power bench (seq_stress_v, printed); datasheet, Pin requirements
     - covered: 2.109 V at tt (power bench), in the datasheet's pin requirements with the reason; the
       sequencer's item has left signoff/pending
   * - R15
     - The planted fault that leaves out the cascode gate's decoupling capacitor no longer fails
       pm_cm (55.32 deg at ss_cold).
     - low
     - It stays a listed miss; the second circuit fault is Cf at about 2 pF, caught by the noise row.
     - signoff run's faults
     - listed miss: fault_cascode_decoupling in signoff/pending
   * - R16
     - CI used 28,485 s of CPU after the noise change, about 4 hours on 2 cores against CI's 120
       minutes.
     - high
     - As R7.
     - README CPU table (GNU time)
     - met: as R7
   * - R17
     - The first frame after rst_n was 10.19 % of full scale off at tt; g_rst was never lifted while
       rst_n was low.
     - high
     - A clocked keeper holds g_rst whenever rst_int is asserted.
     - startup bench (first_frame); make powerup
     - met: at most 0.0005 %
   * - R18
     - The power-up gate-stress figure read as holding for any power-up, but holds for the start-up
       deck's sequence.
     - low
     - Datasheet and README name the sequence; make powerup records others.
     - startup bench; make powerup
     - documented
   * - R19
     - The power-up requirement left out that clk must run while rst_n is low.
     - low
     - Datasheet and README ask for clk running through the 2 us; the reset keeper is clocked from
       clk.
     - datasheet, Power-up
     - documented
