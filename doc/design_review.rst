Design review
=============

The plan of singlespike was reviewed before any circuit existed, from the specification and the plan alone. Each finding below is a failing case that the review could show, the fix that the plan took, and the test or run that covers it in this repository now. A second review of the plan added cases S1 and S2, which were then simulated here. A review of the first cut and of the plan's revision added R12 to R20, a review of the release and vref change added C1 to C5, a review of the drawn channel added V1 to V12 and W1 to W4, and a reading of the datasheet against the wake-up row added D1. Figures come from the clean-clone CI run recorded in the README, unless a row names another command.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sequencer clocked in power-down draws about 0.3 uA, and leakage alone reaches tens of nA at ff_hot. d_cosim draws no current, so the supply bench cannot see it.
     - Breaks power-down current
     - A kit clock gate (sky130_fd_sc_hd__dlclkp) opens on wake, so no flip-flop toggles while off. The power-down budget is 30 nA analog, 50 nA logic and 20 nA margin.
     - The Icarus testbench checks that the gated clock is quiet while off (sequencer rows). The supply bench runs the routed sequencer as kit-cell transistors, off with its clock running, on the macro's supply: 6.8 to 61.3 nA in all at the five corners. Its clock power while recording is not in the active figure yet (listed in signoff/pending).
   * - R2
     - After a long power-down one summing node leaks away while the other holds, and the restoring step kicks one electrode by about 6 mV, which takes tens of ms to recover through 100 MOhm.
     - Breaks wake-up
     - A transmission gate joins the two summing nodes while bias_en is low, so drift and the restoring step are common mode.
     - The wake-up bench starts once from the power-down operating point with relaxed electrodes and records for 16 ms after release at every corner and over 8 mismatch samples.
   * - R3
     - settle_cycles of 0 releases the switches before the reference runs, and 255 releases them after 258 us.
     - Breaks wake-up for legal pin values
     - The sequencer clamps the count to 48 to 80 cycles, so that the releasing state still fits within 200 us.
     - The Icarus testbench runs 0, 47, 48, 72, 79, 80, 81, 160 and 255. `make wake-cases` at 48 and 80 cycles gives 138.5 and 170.5 us at ss_cold and ff_hot (doc/runs.md).
   * - R4
     - A wake that aborts during settling joins the inverting summing node to an unbiased OTA output and moves it by 0.17 V.
     - Breaks wake-up
     - A 24-cycle starting state lets the bias come up before any settle switch closes, and the join switch equalizes the nodes in power-down.
     - The Icarus testbench aborts a wake at every cycle of starting and settling. `make wake-cases` runs a wake aborted in settling (cycle 60), then a full wake, on transistors at ss_cold and ff_hot: 162.5 us (doc/runs.md).
   * - R5
     - A start-up test against the final value passes a reference that never started, and its 20 us budget leaves no margin.
     - No detection of a dead start
     - The start-up target is the current of an operating point of the started core, and a run that never reaches it gives no figure.
     - Startup bench at every corner with the real loads (11.8 to 14.7 us), and the planted fault startup_injector_disarmed, which the startup row catches.
   * - R6
     - With pfet_01v8 (threshold near -1 V) neither the follower nor a strong-inversion load has headroom at ss_cold and 1.62 V.
     - Breaks gain and function at 1.62 V
     - Every PMOS in the signal path is pfet_01v8_lvt, and vref sits near 0.6 V.
     - ``make size`` checks 50 mV of saturation margin on every biased device at ss_cold and ss_hot The ac bench lists every device at every corner, and the own row saturation_margin holds 50 mV (72.3 mV or more, see R20). The loop bench prints A_OL at every corner (74.1 dB or more).
   * - R7
     - An nfet_01v8 pair of 400 um2 gives about 5 uVrms of flicker noise, 6.0 uVrms in all and an NEF of 4.1.
     - Noise margin, NEF
     - nfet_01v8_lvt pair of 2 x 600 um2, sized from the flicker column of the tables.
     - Noise bench at every corner (4.43 to 5.16 uVrms), NEF 2.98 at tt.
   * - R8
     - A 15 % conductance mismatch between small pseudo-resistors holds CMRR near 62 dB at a 300 Hz low corner.
     - CMRR (stretch)
     - Each pseudo-resistor has 30 um2 of gate in three series devices.
     - CMRR bench over 20 mismatch samples at tt (69.77 dB in the worst sample, so the stretch row misses narrowly). The bench now also runs each sample at its trimmed code and keeps the worse figure. Code 1111 at tt gave 66.7 to 88.5 dB over 20 seeds of the command line (doc/runs.md).
   * - R9
     - A minimum nfet_01v8 settle switch at ss_cold puts a pole near 60 kHz inside a settle loop that crosses near 160 kHz.
     - Breaks settle-mode phase margin
     - Equal nfet_01v8_lvt settle switches, now 0.84/0.3 um for matching (C4). Their settle-mode resistance of 1.8 to 6.0 kOhm over the corners puts the pole with C1 above 1.2 MHz, over five times the loop bench's settle-mode crossover of 130 to 195 kHz.
     - Loop bench in settle mode at every corner (94.4 degrees or more).
   * - R10
     - Clocked transients at five corners and eight mismatch samples take 38 to 71 minutes of CI on two cores.
     - CI time
     - Short transients, and the clock runs only while the sequencer changes state.
     - The wall time of a clean-clone CI run is recorded in the README.
   * - R11
     - Finite loop gain costs 0.5 to 0.6 dB, which brings the ff_hot gain within 0.4 dB of its limit.
     - Gain margin
     - A_OL of at least 66 dB at ff_hot, and C1's unit count centres the typical gain.
     - Loop bench (A_OL 74.1 dB at ff_hot) and ac bench at every corner on the extracted core (39.47 to 39.72 dB).
   * - S1
     - The OTA's noise while settling is frozen on the summing nodes when the settle switches open, and the output steps by about 117 times that charge error. Devices are silent in a transient, so the wake-up rows cannot see it.
     - Breaks wake-up in a share of wakes
     - The first cut's settle-mode .noise estimate gave 12 to 16 mV three-sigma against the 4.5 mV that the wake-up band leaves. Its note concluded that kT/C on the summing nodes alone leaves 6.6 mV, so that no switch timing could meet the row. That conclusion was wrong. The release bench's breakdown of the first cut at tt gave 70 % of the frozen power from the reference through vref, 21 % from the input pair, 3 % from the loads and under 1 % from the switches, and a release that tracks the switch averages the noise rather than sampling it. The fix is R12, R13 and R17.
     - The release bench (own row release_noise) at every corner.
   * - S2
     - A wake-up bench that ends 0.3 ms after release cannot see an output error that grows over several R C2 from a slow electrode recovery.
     - Wake-up bench blind to a slow error
     - The relaxed start now records for 16 ms after the wake edge, five R C2 at the specification's lowest low corner of 50 Hz, and the output must stay within 5 mV throughout. The bench runs at the default code, whose low corner is 64 Hz or more at every corner.
     - Wake-up bench at every corner and over 8 mismatch samples.
   * - R12
     - Opening the settle switches at once freezes 12 to 16 mV three-sigma at the output, 72 % of it reference noise through vref and 20 % the pair.
     - Breaks wake-up in a share of wakes
     - The settle switches open gradually through a replica that tracks the switch, and vref is filtered (R13, R17).
     - The release bench at every corner: 20 seeded transients of the release, with noise sources sized from .noise, three sigma of the output error (own row release_noise, at most 4.5 mV), 2.20 to 2.64 mV, worst at ss_hot. Opening the switches at once would freeze 10.9 mV at tt by the same bench's .noise figure. At tt the reference carries 45 % of the settle-mode noise power at the summing nodes, the input pair 32 %, the loads 4 % and the switches 0.15 %. It is an estimate, and says so. It also prints the .noise breakdown by device group.
   * - R13
     - A linear or current-limited gate ramp takes the switch from 1 to 100 MOhm in 8.4 us at ss_cold and still freezes near 10 MOhm, and the 100 MOhm gate voltage moves 0.36 V between ss_cold and ff_hot.
     - Breaks release noise
     - The shared settle gate line (192 fF of MIM) discharges through a diode-connected copy of the switch, so the switch resistance rises about as the time since the release began. A hard pull-down ends the release when record rises.
     - The release bench prints the switch resistance at 64 us and R C2 / t over the release at every corner, 236 to 284 MOhm at 64 us, and R C2 / t of 0.74 to 1.02.
   * - R14
     - With an 80 us release, wake-up at a settle count of 160 is 267 us, and ready rises as settle falls, before the switches are open.
     - Breaks wake-up for legal pin values
     - The sequencer has a releasing state of 64 cycles before ready, and settle_cycles is clamped to 48 to 80. The wake-up figure runs to the later of the output's entry into its band and the rise of ready, the threshold comes from the corner's supply, and settle must have risen and fallen first.
     - Icarus testbench over settle counts 0, 47, 48, 72, 79, 80, 81, 160 and 255, with an abort and a reset in every cycle of releasing. Wake-up bench at every corner (162.5 us at every corner and in each of 8 mismatch samples, ending at the rise of ready). `make wake-cases` at 48 and 80 cycles, recorded in doc/runs.md.
   * - R15
     - While the switch passes 0.7 to 35 MOhm, the settle loop's phase margin falls to 31 to 40 degrees.
     - Settle stability not shown
     - A 1.1 MOhm poly resistor in series with the 2.45 pF load puts a zero near 60 kHz.
     - Loop bench with the gate line held at fixed voltages from 10 kOhm to 1 GOhm of switch resistance, own row phase_margin_release at 45 degrees (58.2 to 60.3 degrees, worst at ff_cold).
   * - R16
     - A wake aborted during a current-limited release leaves the settle gates part-way, so the next wake repeats R4.
     - Breaks wake-up after an aborted wake
     - The gate line is pulled to vss from bias_en alone, with no bias needed.
     - Icarus testbench aborts in every cycle of releasing. `make wake-cases` runs a wake aborted in releasing, then a full wake, on transistors (doc/runs.md).
   * - R17
     - vref carries 129 uVrms from 100 Hz to 7 kHz with about 380 kOhm of source impedance, nearly all vwell's noise.
     - Release noise, and sixteen channels share it
     - The follower's gate comes from its own 200 nA copy of the vwell chain through a long pseudo-resistor and 2 pF, and the sink gates from their own diode line through a second filter. A latch precharges both from the wake until settle falls. The filtered nodes carry no clamp, and the follower is switched off in its drain.
     - The noise bench prints vref's integrated noise at every corner (16.1 to 17.4 uVrms, against 133 uVrms before the filters; vref_settling 0.40 to 0.71 mV). The vref bench holds vref within 1 mV of its recording point from the end of releasing (own row vref_settling).
   * - R18
     - The 1.05/6 um loads give 41 % of the pair's noise power in flicker.
     - Noise margin, NEF
     - `make size` picks the shortest load length whose flicker stays within 5 % of the pair's in-band noise power, 3.1/18 um.
     - The noise bench prints gm_load/gm_pair and the share of the loads and their cascodes in the amplifier's output noise at every corner (gm_load/gm_pair 0.16 to 0.19, and 8.7 to 13.0 % of the output noise from the loads and their cascodes). NEF at tt (2.98).
   * - R19
     - The start-up bench loads the reference with three stand-in diodes.
     - Start-up margin not shown
     - The bench loads the reference with the real ota, pseudo_bias and buffer.
     - Startup bench at every corner (11.8 to 14.7 us, worst at ss_cold).
   * - R20
     - The smallest saturation margin is printed nowhere, and `make size` checks only the slow corners.
     - Headroom not watched at the fast corners
     - The ac bench lists every device's operating point and prints the smallest margin with its device.
     - Own row saturation_margin at 50 mV at every corner (72.3 to 128.6 mV, the input pair at ff_hot the closest).
   * - D1
     - Ready rises 163 cycles after wake at 72 settle cycles: a clk below 0.81 MHz misses the wake-up row, and no document required 1 MHz.
     - Breaks wake-up at slower clocks
     - Datasheet and README state 1 MHz.
     - None needed.

Review of the release and vref change
-------------------------------------

The change that added the record pin, the tracked release, the releasing state and the vref filter was reviewed from the specification, the plan and the change's text alone. The review built the planned parts into scratch copies of the circuits and ran them on the schematic at the kit's tt, ss and ff sections.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A vref filter precharged only while settle is high has 48 to 80 us against about 110 us for 2 pF, so vref starts the release 24 to 30 mV off and stays there for seconds. Without the direct follower gate, vref is 0 V through starting and the settle switches close onto an unbiased OTA.
     - Breaks wake-up
     - The precharge latch closes the precharge switches from the wake, and the follower's gate has its own 200 nA chain, so vwell is not loaded.
     - vref bench from a long power-down at 48 and 72 cycles and after 100 us of power-down (own row vref_settling, at most 1 mV).
   * - C2
     - A discharged sink filter precharged from nbias shares its charge with the core and stops the beta multiplier for the whole settling state.
     - Breaks wake-up, and the reference stops while enabled
     - The sink gates come from their own 100 nA diode line, never from the core's nbias.
     - vref bench, and the start-up bench with the real loads.
   * - C3
     - A passive copy of vref at the replica's source rises by 70 to 170 mV from the replica's discharge, and the switch then freezes near 10 MOhm.
     - Breaks release noise
     - C_g's bottom plate sits on the copy (vloc), so the discharge circulates through C_g, and vloc moves by 4 to 6 mV.
     - Release bench: switch resistance at 64 us and vref's disturbance at every corner.
   * - C4
     - The replica and both settle switches are minimum devices, and 60 tt mismatch pairs give a three-sigma resistance ratio of 6.2 at 250 MOhm.
     - Margin of the release in a share of parts
     - The replica and both settle switches are 0.84/0.3 um, four times the area at the same W/L, and C_g is 192 fF with their gates.
     - A 30-seed DC check at tt, made once outside the project, gave a standard deviation of log10 of the resistance ratio of 0.18 to 0.20 at this size against 0.35 to 0.38 at the minimum size. The release bench at every corner runs the resized devices. No committed bench repeats the matching check.
   * - C5
     - Once the settle gate line is internal, no bench can hold it at the fixed voltages that R15 asks for.
     - Settle stability over the release not shown
     - The loop bench ties the switches' own gate line through 1 Ohm to a bench source. The tie is in the bench alone.
     - Loop bench, own row phase_margin_release.

A wake-up from a long power-down also showed that vgps, the pseudo-resistors' gate line, falls from 1.35 to 0.49 V over the first 12 ms after a wake at tt, so the low corner is not the trimmed one in that time. The drawn core routes vgps midway between the summing nodes so that its coupling is common mode, and the wake-up bench over 16 ms holds the output within its band. The slow settling of vgps itself was fixed later (V1 below).

Review of the second clock gate
-------------------------------

A second kit clock gate stops the sequencer's counter and state while it records, so that the clock reaches only the wake synchronizer and the gate itself. The change was reviewed from the specification, the plan and the change's diff alone. The review ran the stock flow on the changed sequencer with its own constraints, timed the routed netlist with OpenSTA at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate, and traced aborts, resets and wake glitches in Icarus. It found no case that breaks a row. An abort from recording still reaches off in three edges, reset in recording gives no extra clock edge, and no flip-flop or latch switches while off.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Hold from wake_sync, launched by the first gate's clock, to the counter and state, captured behind the step gate. At ff_n40C_1v95 with the derate the slack was 0.09 ns, because the step gate and two clkbuf_2 add about 0.3 ns to the capture clock alone. The flow's hold repair works without the derate and saw 0.13 ns, above its 0.1 ns margin, so it added nothing.
     - Margin of the fast-corner hold slack
     - HOLD_SLACK_MARGIN is 0.25 ns in flow/config.mk. The repair's first choice, dlygate4sd3, drew hundreds of nA at ss in transistor simulation, so cells with long hvt pfets are kept out and the repair uses buf_2. The flow's fast-corner slack with the derate went from 0.134 to 0.295 ns.
     - Flow bench, row sequencer_slack_fast, and the flow script's cross-check against the stock flow's final report.
   * - G2
     - The synchronizer's clock net, with three sinks, was given a three-buffer tree and a dummy load, which took 177 of 343 nW of the logic's recording power at tt in the review's Icarus power estimate.
     - Cosmetic, the active power row had 3.3 uW of room
     - CTS_ARGS adds -dont_use_dummy_load and builds a tree on step_clk alone. The supply bench then gave 0.102 uW of logic power at tt (1.7 % of 6.04 uW) against 0.211 uW before.
     - Supply bench, row active_power, with the logic's share printed.
   * - G3
     - The comment said that the step gate never opens while off, but its latch is transparent then. step_clk stays low only because the first gate holds its input low.
     - Cosmetic
     - The comment now says so.
     - None needed.

The review also estimated the whole sequencer's leakage from the ff_100C_1v95 Liberty at about 650 nA, against the plan's 50 nA for the sequencer. That figure is at 100 C and comes from the library's tables. The power-down row is judged on transistors at 70 C, where the CI run's supply bench gives 14.5 nA for the whole macro at ff_hot, the kit-cell sequencer included, so the Liberty figure was not taken further.

Review of the drawn channel
---------------------------

With every block drawn and every configuration signed off, the channel was reviewed again by reading its netlists, layout scripts, benches and records, by short runs on the schematics and the extracted blocks, and by Magic's antenna check on every drawn GDS. A second reviewer then worked the planned revision (W1 to W4). V9 to V12 and the coupling part of W4 belong to the drawn macro, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - After every wake the pseudo-resistor gate line vgps sat at 1.16 to 1.38 V when ready rose, against its operating point near 0.29 V at tt, and reached it 18 to 51 ms later. The low corner was near 0 Hz until then, so a 100 uV electrode step 1 ms after ready read 0.095 Hz at tt (wake_step bench, extracted). The wake-up row passed because its electrodes are silent.
     - Breaks the low corner for tens of ms after every wake
     - vgps is held at vss by the reference's latch output hold until settle rises, a 50/2 um precharge replica pulls it up from the conductive side while settle is high, and the code divider is 2 um long and boosted while held. vwell's chain runs at 200 nA, so vwell is up before the hold ends.
     - Own rows low_corner_after_wake (50 to 250 Hz) and low_corner_after_wake_spread (at most 0.2) from the wake_step bench at every corner, and gate_line_after_wake (vgps within 3 mV of its operating point 2 ms after ready) from the gate_wake bench. The planted fault pseudo_bias_hold_disarmed is caught by gate_line_after_wake. `make wake-cases` runs a wake aborted 2 us in (doc/runs.md).
   * - V2
     - With record high the vref precharge latch was bistable, and the recording operating point landed on its metastable point (about 34 uA of crowbar current at ff_hot), so the function, start-up and vref benches needed ngspice's transient fallback.
     - Quality, a tenfold supply error in any figure taken from that point
     - record sets the latch.
     - signoff's notes in the CI run.
   * - V3
     - f_H at ss_cold spread over 7037 to 7788 Hz in six mismatch seeds of the extracted ac bench, against 7000 Hz.
     - Margin under 1 % on a binding row
     - The load capacitor is 2.22 pF, 10 % smaller. Gain, noise and both phase margins were rechecked at every corner.
     - Own row high_corner_mismatch, 20 samples at ss_cold.
   * - V4
     - Start-up at ss_cold over eight mismatch seeds took 18.0 to 18.6 us against 20 us.
     - Margin 7 %
     - The injector is 0.42/8 (0.42/16 before). The heavier vwell chain of V1 is fed from 1/2 um units, so pbias keeps its load.
     - Own row startup_mismatch, 8 samples at ss_cold.
   * - V5
     - The README called signoff's "on the schematic" label a quirk of the tool, while the label came from the kit cells being simulated from their SPICE netlists.
     - Record misstates what was simulated
     - The kit cells that the benches simulate are extracted from the kit's layout (parasitics = "c"), and the README says what is extracted.
     - signoff's notes in the CI run.
   * - V6
     - The release estimate injected no noise for the electrodes' series resistance (8.8 % of the settle-mode noise power at tt) and did not bound what it left out, and the datasheet did not call the row an estimate.
     - Record overstates, figure about 5 % low
     - Seeded sources for the electrodes too, a stated bound on the share left out, and the datasheet's wording with the one-sided 95 % bound.
     - Release bench and the datasheet's tests.
   * - V7
     - The command benches included the leaf schematics again after $SIGNOFF_NETLIST, and ngspice kept the first definitions with a warning. Had the order flipped, the schematics would have been simulated while the datasheet said "extracted".
     - Latent, the source label was unchecked
     - The command benches fail on ngspice's redefinition warning.
     - A test on the shared check.
   * - V8
     - The README's per-block supply currents were typed from a run before the blocks were drawn, and the model's wake-up figure was the sequence's cycle count.
     - Record
     - The README's figures come from the datasheet's generator, and the model's wake-up is described as the sequence length plus the block runs' release error.
     - The datasheet's generator and its tests.
   * - V9
     - Magic's antenna check with the kit's rules found nine violations on the drawn switches, reference and pseudo_bias. signoff does not check antennas.
     - Fails a tape-out check
     - Not fixed yet. Antenna diodes go on logic gates only.
     - Not covered yet, listed in signoff/pending.
   * - V10
     - The input pair's tracks give inn 2.4 fF more wiring than inp, and sum_p carries 1.64 fF more than sum_m in the feedback array, plus 0.92 fF on sum_m from the switches.
     - Costs CMRR margin (stretch row)
     - Not fixed yet.
     - Not covered yet.
   * - V11
     - There is no drawn macro. The benches join six extracted cells with ideal wires.
     - Inter-block wiring unverified
     - Not fixed yet.
     - Not covered yet.
   * - V12
     - The blocks sum to 0.230 mm^2 and are 84 to 85 % empty in the reference, pseudo_bias and the OTA.
     - Area
     - Not fixed yet.
     - Not covered yet.
   * - W1
     - Holding the code divider through power-down either costs the reference's 120 nA against the 100 nA limit, or leaks ndiv away in milliseconds at ff_hot.
     - Breaks power-down current or the new row
     - The divider is not held. It is 2 um long and boosted at every wake.
     - low_corner_after_wake from both wake starts, and the aborted wake in `make wake-cases`.
   * - W2
     - A single step 1 ms after ready passes a gate line that is still creeping, and the reading moves with the step's sign.
     - Row passes a wrong channel
     - A second step of the other sign 40 ms after ready, both fits within 50 to 250 Hz and within 20 % of each other.
     - low_corner_after_wake and low_corner_after_wake_spread.
   * - W3
     - Halving C1 alone gives about 33.5 dB, and halving C2 too doubles the pseudo-resistance and the gate line's time constant.
     - Gain row, margins
     - C1 stays at 21 pF.
     - The macro's area, when it is drawn.
   * - W4
     - Equal wiring on the summing nodes hides unequal coupling to lines that switch after the settle switches open, about 10 mV at the output for each femtofarad, and the release bench subtracts its noiseless run.
     - Breaks wake-up in a share of wakes, unseen
     - The release bench's noiseless error after the record edge is added to its three-sigma estimate. The coupling part waits for the drawn macro.
     - Own row release_error_total. The coupling part is not covered yet.

Review of the gate line's hold and precharge
--------------------------------------------

The change that answers V1 to V4 (the hold, the precharge replica, the 2 um divider and its boost, the latch set by record, the 200 nA vwell chain, the stronger injector and the smaller load) was reviewed from the specification, the plan and the change alone, with scratch decks on the schematics at every corner. The review found no case that breaks a binding row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - On the schematics the low corner at ss with high passives, 27 C and 1.8 V fell from 68 to 62 Hz at code 8, so the trim picked the last code, 15, and held 89.9 Hz at ss_cold. The cause is the kit model's current per finger, which at 11 pA rises with the finger count (a single 0.5/2 nfet carries 20 % less than one finger of an nf=16 device), while the schematic's ndiv diode has 16 fingers and its units one to eight. The extracted cell has every finger as its own device, and there the trim at ss_cold picks code 11 (`signoff sim signoff/singlespike.toml trim --corner ss_cold`: 77.2 Hz at code 8, 100.9 Hz held), leaving four codes of upward range.
     - Margin on the schematics only
     - None in the design. The schematics keep their multi-finger devices, so `make trim`, `make wake-cases` and `make model` on the schematics read the low corner at ss up to about 30 % low.
     - The trim bench at every corner on the extracted cell, row low_corner.
   * - B2
     - At codes 0 to 3 the precharge replica runs on 1 to 4 nA and does not finish within settling. At code 0 with 72 cycles vgps ends settling 38 to 46 mV low and needs 5 to 20 ms after ready to come within 1 mV. At code 3 with 48 cycles, ss_cold is 5.1 mV low 2 ms after ready.
     - Low, no trimmed code is affected (the extracted trim picks 6 to 11)
     - Not fixed. A floor on the precharge current would need the replica widened with it to keep the landing, and code 0 lies below 50 Hz at every corner.
     - gate_line_after_wake at code 1000 only. The low codes are not covered.
   * - B3
     - The injector's comment still explained a 16 um length, the precharge replica's comment claimed well under a millisecond where the runs show up to 2 ms, and vwell still overshoots to 1.35 to 1.62 V for 1 to 2 us after bias_en (the hold keeps it off the gate line, but does not remove it).
     - Record
     - The comments give the figures of the runs.
     - None needed.

The review also found sound, on the schematics: power-down current of the macro alone (1.25 nA at ff_hot), active power at tt (6.215 uW against 5.931 uW before), the precharge landing 15 to 28 mV below the operating point at every corner and code without mismatch and within 5.4 mV over 30 mismatch seeds at codes 1, 8 and 15, wakes after 5 us and 100 us of power-down and after a 2 us enable pulse, the hold clamp against the replica in the starting state, the boost's effect on ips, leakage onto vgps at ff_hot (0.64 pA from the clamp against a 21 pA unit), the reference's start-up from enable edges and supply ramps of 10 us to 10 ms, a unique recording operating point at every corner, and input noise at tt (4.384 uVrms, unchanged by the precharge sinks). It did not check short power-downs at ff, where its transients stopped at the fall of bias_en for the old and new netlists alike, nor the extracted blocks or the real sequencer.
