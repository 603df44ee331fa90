# Design failures

Each entry is a failure met while the channel was built, with its cause and the fix that is now in the design.

## Reference output mirrors off by 17 to 75 %

The first reference mirrored its outputs from PMOS devices of other widths than the core's. SKY130's threshold depends on width, so a 2 um device is not 0.4 of a 5 um one, and iota came out at 83 nA and ips at 35 nA. Every mirror is now built from repeated unit devices (10 nA PMOS, 50 nA NMOS).

## Reference start-up took 9 us

The first injector pushed current into the NMOS gates, and the degeneration resistor slowed the discharge of the PMOS gates. The injector now pulls the PMOS gates down directly, and the enable start takes about 3 us.

## vref settled in over 20 us after enable

The start-up overshoot charged a 0.5 pF decoupling capacitor on vref to 1.5 V. The capacitor was removed.

## vref pulled down by the pseudo-resistor replica

The first pseudo_bias replica took 45 nA out of vref, whose source impedance is about 4 MOhm, and vref fell from 0.60 to 0.33 V. The replica current is now about 100 pA, and vref is driven by a source follower (see the next entry).

## Non-inverting summing node charged slowly through vref

At every wake-up the settle switch hangs the non-inverting summing node, about 21 pF, on vref. With the bare replica's 4.4 MOhm that is a 90 us time constant. An nfet_01v8_lvt source follower with a 100 nA sink now drives vref, and a matching diode above the replica restores the follower's gate-source voltage, body effect included.

## 21 uA in power-down through the replica's drain junction

pseudo_bias pulled the pseudo-resistor gate line to vdd in power-down while the replica's well sat on vref, which is clamped to vss. The replica's drain junction was forward biased. An NMOS pass switch now separates the replica from the gate line, and it opens as the pull-up closes.

## 1.3 uA in power-down through the vref follower

The follower's gate (vwell) kept its charge after power-down, so the follower fed the vref clamp. vwell is now clamped to vss as well. Power-down current fell to 0.1 to 1 nA at every corner.

## Low corner tripled from 0 C to 70 C at ff

The first replica was a short wide device (9/0.5 um) against a pseudo-resistor stack of 0.5/20 um devices. Their thresholds differ, and at ff and 70 C the replica needed almost no gate drive, so its diode was out of saturation. f_L moved from 91 to 309 Hz with the same code. The replica is now 24 copies of the pseudo-resistor stack itself, and all their wells sit on vwell, 0.47 V above vref, which keeps about 0.1 V of gate drive at ff_hot. With the code held from 27 C the trimmed f_L lies within 100 to 116 Hz at every corner.

## OTA loads out of saturation at ff_hot

A stack of two pfet_01v8_lvt diodes for the PMOS cascode bias tracked the load's threshold twice over, and at ff_hot the loads kept only 0.38 V against a 0.41 V vdsat, so A_OL fell to 65 dB. One standard-threshold pfet_01v8 diode now sets the cascode gate, because its threshold sits about 0.5 V above the lvt load's at every corner. A_OL is 73 dB or more at every corner.

## d_cosim runs only the first analysis of a deck

A second analysis in the same ngspice run reports mismatched co-simulator port counts and the logic stops. The wake-up bench therefore runs two decks: an operating point in recording mode with the sequencer's outputs on spare nodes, and the sequenced transient. Both decks hold the same devices in the same order, so a mismatch sample draws the same values in each.

## Transients with the sequencer ran for minutes

A kit buffer on the 1 MHz clock switches every half period, and a 4 ms tone run took 8.5 minutes. The clock now reaches the co-simulation bridge through a resistor alone, since the bridge sees only the threshold crossing, and the run takes about 2.5 minutes.

## Wake-up bench ended before a slow error could show

The first wake-up bench stopped 0.3 ms after release, while an error left on an electrode or by pseudo-resistor mismatch grows at the output over several R C2. The relaxed start now records for 16 ms, five R C2 at 50 Hz, with the bench clock stopped while the sequencer records so that the run stays short. Over 40 mismatch samples at tt the largest error after release is 2.6 mV.

## Settle switches were said to be under 3 kOhm at ss_cold

The note beside the settle switches came from a hand estimate. A simulation at ss_cold with the body effect of a 0.6 V source gives 8.6 kOhm, which still puts the pole with C1 near 880 kHz, over five times the settle loop's crossover of 131 kHz. The note now gives the simulated figure.

## Settle switches that opened at once froze 12 to 16 mV

Opening both settle switches on one edge sampled the settle-mode noise of the summing nodes, and the output stepped by about 117 times that charge. The earlier note blamed kT/C of the summing nodes, but the release bench's breakdown of the first cut at tt gave 70 % from the reference through vref, 21 % from the input pair and under 1 % from the switches. The switches now open gradually through a replica (see the release notes in doc/release.md), and vref is filtered.

## Local vref copy as an RC tie

The replica's source first sat on a 2 pF node tied to vref through 2.5 MOhm. The replica's start-up charge lifted that node by 87 mV and pushed about 35 nA into vref, which froze as a -4 mV output step. C_g's bottom plate now sits on the local copy (vloc), so the replica's discharge circulates through C_g, and vloc is sampled from vref only while settling.

## Gate line leaked back up at ff_hot

Minimum-length pull-up and pull-down devices let about 1 nA into the settle gate line at ff_hot, more than the replica carries after 10 us, so the line stopped falling and the switch stayed near 15 MOhm. The pull-ups are now pfet_01v8_hvt and every device on the line is 0.5 um long.

## Resistance sense floor in the release bench

The bench's copy of the switch, which reads the switch resistance during the release, carried its own junction leakage and capped the reading near 25 MOhm. A second copy held at zero drain-source voltage is now subtracted.

## Release estimate from frozen charge

Counting the charge frozen on the summing nodes gave 22 mV at tt, because slow noise frozen there is cancelled at the output by the same noise carrying on. The estimate now compares the output with the noiseless run over the last microsecond of the record, with the sources still running.

## Settle loop margin fell to 34 degrees during the release

While the switch passed about 6 MOhm, the pole of the switch with the summing node and the zero with C2 cost the settle loop most of its margin. A 4.4 pF capacitor switched across C2 reached only 40.5 degrees and moved the minimum to 500 MOhm, and 433 kOhm in series with the load reached 47.3 degrees. A 1.1 MOhm poly resistor in series with the 2.45 pF load puts a zero near 60 kHz and holds 58 to 64 degrees at the five corners on the schematic. It costs about 15 % of f_H.

## Table sweep past the longest model bin

The load-length rule first asked the tables for 24 um, and pfet_01v8_lvt has no model bin above 20 um, so the sweep failed. The tables now end at 20 um, and the loads came out at 3.1/18 um.

## Sink filter held at half its voltage

An NMOS precharge switch on the sink filter let ngspice's gmin across its junction to the substrate outweigh the filter's pseudo-resistor, and vref sat at 0.77 V. The switch is now a PMOS in the filter's own well, whose junctions sit at zero bias.

## vref off by 12.8 mV at the release at ss_cold

A 0.42/0.5 precharge switch could not pass the chain's current in time. It is now 2/0.15.

## vref disturbed by pseudo_bias at ff_hot

While vgps settled after a wake, about 0.7 nA of displacement current through the replica's gate-to-well capacitance pulled vwell down just as the filter sampled it, and vref ended 1.03 mV off. The follower's gate now comes from its own 200 nA copy of the vwell chain, and vwell only biases the wells.

## Precharge during settling alone left vref 2.5 mV off

The follower drags the 21 pF non-inverting summing node with a time constant near 7 us, so a precharge that started with settle had not finished at ss_cold. A latch now holds the precharge switches closed from the wake until settle falls, and record opens them, so that benches held in recording see the filtered vref.

## Power-down current of 114 nA at ff_hot

The follower's gate keeps its charge in power-down, because the filtered nodes carry no clamp. A 2/0.15 supply switch in the follower's drain leaked 54 nA into the vref clamp. A 0.42/1 switch brought the total back to 60 nA.

## MIM spacing around C2

Magic flagged 322 capm.11 marks (MIM to unrelated metal3 within 1.34 um) around each C2, and then a wide-metal3 spacing of 0.35 against 0.4 um. The gaps around C2 were widened by 1 to 2 um and the bottom-plate sheet was cut around it.

## Device probes lost on the extracted OTA

Magic names the extracted devices x0, x1 and so on, so probes such as @m...xota.xm2[gm] failed. The OTA's current and gm are now read from a copy of the OTA held at the real one's pin voltages, and the noise steering and the saturation margins select devices by model from ngspice's listings. The saturation margin also takes the size of vds, because the extracted netlist names drain and source in no fixed order and at first reported -1.37 V.

## CMRR of 66 dB on the first drawn core

The OTA's non-inverting input had 29.6 fF to vss against 16.8 fF on the other, because its metal4 spine ran beside vss. The neighbours of both inputs and both summing nodes are now mirrored in the channels and spines, and the inverting pseudo-resistor stack is a mirror image of the other. The summing nodes now differ by about 0.5 fF.

## Wake-up missed on the extracted core through vgps

vgps falls from 1.35 to 0.49 V over the first 12 ms after a wake, and its 2.8 fF to sum_m alone ramped the output by about 1 mV/ms, which left it 10.2 mV off at 16 ms. vgps now runs midway between the two summing nodes (3.08 fF against 2.83 fF), so the ramp is common mode.

## Release estimate missed at ss_cold and ss_hot after the reference was resized in it

Sizing the reference's source from the filtered vref added a seeded source at the reference's own chain, mostly at 1 to 2 MHz. The transient's operating point held each source's first sample as a constant, which put that node about 4 mV off, and the release froze the difference (5.69 mV at ss_cold, 4.94 mV at ss_hot). Each source now starts from its part below 10 kHz, and the estimate is 2.2 to 2.6 mV at every corner.

## R C2 / t read 1.5 at ff_cold from a noisy sense copy

The bench reads the switch conductance from a copy of the switch, and that reading alternated by picoamperes from one time step to the next and jumped at the record edge. The check now averages over 1 us and stops 50 ns before record rises.

## Larger settle switches opened too fast

At 0.84/0.3 the switches and their replica have much less drain-induced barrier lowering than at minimum size, and R C2 / t fell to 0.42 to 0.65 with the old 308 fF. C_g was retuned to 192 fF. The larger switches also double the kick that the hard pull-down gives vref when record rises, which took the vref row at ff_cold from 0.39 to 0.71 mV against its 1 mV limit.

## Pull-down devices counted as biased in the headroom row

At ss_hot the settle gate line's pull-downs carry about 1.7 nA of the pull-ups' leakage while recording, over the row's 1 nA floor, and the row read -667 mV. They work in triode by intent, and the headroom row's list of such devices now names every driver of the gate line.

## Trim search stopped on a code below its sweep

In one mismatch sample at ss, 0 C, 1.98 V, code 0 put f_L near 1 Hz, where the sweep began, and the CMRR bench's trim search gave no figure. The sweep now starts at 0.1 Hz.

## Circuit fault that no longer reached the simulation

The planted pair-width slip edits the OTA's schematic, but once the OTA was drawn every bench simulated the extracted layout, so the noise row did not move. The slip is now caught by the OTA's LVS in signoff/ota.toml, and a second circuit fault (the buffer follower's body on vdd) fails the gain row of the channel.

## A second clock gate that raised the logic's power

Gating the counter and state while recording added a clock gate behind the first, and the stock clock tree balanced the two with a chain of clkbuf_8 delay cells. The logic alone then drew about 456 nA at tt against 317 nA with one gate. The tree is now built from clkbuf_2 without insertion-delay balancing (CTS_ARGS in flow/config.mk), which brought it to about 116 nA, and the fast corner's hold slack fell from 0.229 to 0.134 ns.

## Node sets dropped by gmin stepping in the supply bench

The supply bench starts the kit-cell sequencer in its recording state. `.nodeset` on the flip-flops was discarded, because the macro's operating point needs gmin stepping, and the sequencer came up off. cells_netlist.py now writes a copy of the netlist that sets each flip-flop with `.ic` inside the subcircuit.

## Supply current read from sampled averages

The average of the sampled supply current over a window that holds clock edges moved by up to 15 % with the time steps at the edges. The bench now integrates a copy of each current into 10 nF parallel to 100 kOhm and takes the mean current from the charge.

## Sequencer left the recording state at the default tolerances

To save run time the supply bench had dropped its tight tolerances (chgtol=1e-16, trtol=1). After the clock tree was trimmed, wake_meta fell at the third clock edge of the active window at ff_hot while its input and reset were high, the sequencer left the recording state, and the bench rightly printed no figure. The tight tolerances are back, and the bench takes about 7 minutes a corner.

## Decap cells dropped from the kit-cell netlist

The stock flow's final Verilog leaves out cells with no signal pins, and cells_netlist.py also dropped cells by name, so decaps never reached the supply bench although they leak. The flow now also writes a netlist with every cell (flow/netlist.tcl), and the converter keeps any cell whose kit subcircuit holds devices. The routed sequencer has no decap cells, so the figure did not move.

## Short devices broke DRC and LVS when drawn

In the 0.15 to 0.5 um devices of the switches and the bias cells, the usual via pads of source, drain and gate collided, and in the switches the gate pad shorted the source and drain stubs, which put every port on the substrate net. The switches and buffer now push the source and drain pads outwards and raise the gate in the middle on pads of the least enclosure (sideways on the 0.15 um devices). The bias cells jog the gate out beside the drain on metal1. The block chooses its style.

## Settle gate line coupled unequally to the summing nodes

The first drawn switches gave the gate line 1.2 fF more to one summing node than to the other, which the release turns into a differential step. Tracks and spines were reordered, and the three gates of the settle row now join on a metal1 bar with one stub from the replica. The gate line now couples 2.96 fF to sum_m and 2.87 fF to sum_p.

## vref kicked by the record edge through the drawn switches

When record rises, the hard pull-down takes the settle gate line from about 1 V to vss, and about 1 fF of drawn wiring couples that step onto vref, which has only about 0.7 pF of its own. The vref row read 4.6 mV at tt against its 1 mV limit. Two 30 x 30 um MIM units (3.6 pF) were added from vref to vss in the switches, and the row reads 0.24 to 0.46 mV.

## Release slowed fourfold by the drawn gate line

About 30 fF of drawn wiring on the settle gate line lifted vloc 40 mV above vref during the release (7 mV on the schematic), so the replica's current fell and R C2 reached only 0.22 to 0.26 of the time since release at tt. C_loc was raised from 0.97 to 3.6 pF, which holds the lift near 11 mV, and the ratio is 0.61 to 0.77.

## Release bench lost its switches in the extracted netlist

The release estimate found the settle switches by their schematic names and took the settle_switch subcircuit for its sense copies from the netlist, and neither exists once the switches are extracted. It now finds xsm and xsp by their wiring and takes settle_switch from the schematic when the netlist lacks it.

## Extracted pseudo_bias leaked through gmin

The extracted pseudo_bias has one device per finger, 72 in the replica alone, and ngspice's default gmin of 1 pS across every junction leaked tens of picoamperes against the 11 pA code step. f_L at the default code fell from 121 Hz on the schematic to 79 Hz extracted at tt. gmin is now 1e-15 for every simulation of the channel, which gives 111.8 Hz on the schematic and 110.2 Hz extracted.

## Reference start-up slowed by the kick node's wiring

The first drawn reference gave the kick node 96 fF of wiring, 46 fF of it to vss, which divided the kick on a supply ramp, and the start-up took 31.1 us at tt against its 20 us limit. The kick capacitor now sits beside the single start-up row and is strapped to its tracks, so kick has no spine. Its wiring is 19.7 fF, and the start-up takes 16.3 us at tt and 18.3 us at ss_cold.

## vref moved by the precharge edge in the drawn reference

The first drawn reference put 4.2 fF between precharge_n and follow_gate, and the precharge's opening moved vref by 2.9 mV against the 1 mV limit. Every channel of the reference now puts the switched nets at its foot and the filtered gates at its head, and the coupling is 0.35 fF.

## Saturation margin read -765 mV on the extracted bias cells

The headroom row left out devices in triode by intent by their schematic names, which the extracted reference and pseudo_bias no longer carry. The ac bench now lists each device's length, and the row leaves out the extracted devices of the bias cells that are 1 um long or shorter, which are exactly their switches, clamps and logic.

## Function bench slowed by its clock on the extracted channel

With every block extracted, the function bench's 4 ms transient took about 16 min at tt, because the 1 MHz clock forced time steps at every edge for the whole run. The clock now stops after 250 cycles, once the sequencer records.

## Saturation margin read -667 mV on the extracted switches

Once the switches were extracted, the settle gate line's pull-downs lost the names by which the headroom row leaves them out, and at ss_hot and ff_hot they carry over 1 nA of the pull-ups' leakage while recording. The row read -667 mV at ss_hot and -480 mV at ff_hot in the first CI run with every block drawn. Every MOS device of the switches is 0.5 um long or shorter and works as a switch or as logic, so the extracted switches now fall under the same rule by length as the bias cells, and ss_hot reads 106 mV.

## Hold buffers that drew 630 nA at ss_hot

With the hold margin raised to 0.25 ns, the flow's hold repair inserted two dlygate4sd3 cells. Their 0.5 um hvt pfets fall in a model bin whose ss parameters fail BSIM4's own checks (negative Dsub, Pclm not positive), and in the first CI run with them the kit-cell sequencer drew 147 nA in power-down at ss_cold and 628 nA at ss_hot against the 100 nA row. The flow now keeps every hd cell with a long hvt pfet out of synthesis and repair (flow/config.mk), and hold repair uses buf_2 cells.

## f_H held by 9 Hz in one mismatch sample at ss_cold

The high corner read 7802 Hz at ss_cold, but 20 fixed-seed mismatch samples of the extracted ac bench at ss_cold spread from 7009 to 8221 Hz. f_H follows the input pair's current, which iota's mismatch and the tail mirror spread by 5 % one sigma. The load capacitor xcl was cut 10 % to 2.22 pF (33.2 um a side), because a 10 % larger tail moves f_H only about 8 % through the 1.1 MOhm load resistor. `signoff sim signoff/singlespike.toml ac --corner ss_cold --samples 20` then gave 7646 to 8993 Hz on the extracted blocks, and the own row high_corner_mismatch holds every sample.

## Pseudo-resistor gate line 18 to 51 ms late after every wake

pseudo_bias pulled the gate line vgps to vdd in power-down. At wake, the replica node (about 6.5 pF) was lifted by vwell's rise through its gate-to-well capacitance, then slewed down on about 100 pA of code current, while the code divider (pdiv and ndiv at 0.62 nA and 11 pA, 16 um long) took 8 to 10 ms to leave its power-down state. The low corner sat near 0 Hz for tens of ms after ready, and a 100 uV electrode step 1 ms after ready read 0.095 Hz at tt in the wake_step bench. The gate line is now held at vss from power-down until settle rises (the reference's latch output hold), pulled up during settling by a 50/2 um precharge replica with nA sinks, and the divider is 2 um long and boosted while held. The wake_step bench reads 95 to 140 Hz in both fits at ss_cold, tt and ff_hot, extracted.

## Precharge undone by vwell at ss_cold

The first precharge worked on the schematics but not extracted. The extracted wells put about 5 pF on vwell, whose chain ran at 50 nA, so at ss_cold vwell was still 0.5 V short when the hold ended and lifted the gate line 180 mV to the slow side during settling (`signoff sim signoff/singlespike.toml gate_wake --corner ss_cold`, extracted), where the precharge replica's sinks pull down with only 9 nA. The vwell chain now runs at 200 nA, like the follower's copy chain, and vwell is settled within the starting state.

## Divider boost too weak on the extracted block

With four boost fingers the divider reached its operating point only as the hold ended at ss_cold, because the reference delivers ips late there and pdiv carries its wiring. ndiv then charged on 176 pA and lagged by 0.5 ms, in a transient of the extracted cells at ss_cold made outside the benches. Sixteen fingers (about 80 nA) now overdrive pdiv and ndiv to the conductive side within the few microseconds between the reference's start and the end of the hold.

## Precharge replica's landing spread over process

A 20/1 um precharge replica landed 14 mV above the operating point at ss_cold and 24 mV below it at ff_hot on the extracted block (the gate_wake bench at each corner), because the threshold of a 1 um device does not track that of the 20 um replica. The 50/2 um replica lands 3 mV below at ss_cold and 42 mV below at ff_hot in the wake_step bench of the CI run, on the conductive side at every corner.

## Start-up slowed by the heavier vwell chain

The first 200 nA vwell chain used twenty 1/4 um units on pbias, which raised the start-up at ss_cold to 19.8 us extracted and 20.3 us in one of eight mismatch samples. Its units are now 1/2 um, which puts a quarter of that gate on pbias, and the 0.42/8 injector (0.42/16 before) speeds the start. `signoff sim signoff/singlespike.toml startup --corner ss_cold` gives 17.8 us, and 17.5 to 18.4 us over its eight samples.

## Loop bench's tie on the new hold net

The loop bench named the source that holds the settle gate line "hold", which became the reference's latch output once pseudo_bias took it, so the bench shorted the latch to vss. The bench's node is now gate_hold, and a nodeset starts its release sweep with the latch set, as in the releasing state.

## Recording operating point on the precharge latch's metastable point

With record high and settle low, the vref precharge latch had two stable states, and the operating point of the function, start-up and vref benches landed between them (seen and seen_n both 0.84 V at ff_hot, about 34 uA of crowbar current, in the review of the drawn channel), so ngspice fell back to a transient operating point, as signoff's notes said. record now sets the latch too.

## Release bench stopped by signoff's time-out

The release bench runs twenty seeded transients a corner one after another, and a bench without a time of its own gets signoff's default of 30 minutes a run. In the clean-clone CI run of commit 5361c8b on a loaded 8-core host, where the whole run took 88.5 min and 516 CPU minutes against 31.7 min and 189 before, each corner had run only 16 to 17 seeds when the 30 minutes ran out, and release_noise and release_error_total gave no value. The circuits were unchanged. The bench now has 60 minutes a run; the seeds and the figure are the same. In the clean-clone CI run of commit 09433a7, on the same loaded host, each corner's release run took 36 to 38 min and both rows were met.
