Design review
=============

The plan of singlespike was reviewed before any circuit existed, from the specification and the plan alone. Each finding below is a failing case that the review could show, the fix that the plan took, and the test or run that covers it in this repository now. A second review of the plan added cases S1 and S2, which were then simulated here. Figures come from the clean-clone CI run recorded in the README, unless a row names another command.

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
     - The Icarus testbench checks that the gated clock is quiet while off (sequencer rows). The supply bench runs the routed sequencer as kit-cell transistors, off with its clock running, on the macro's supply: 6.6 to 60 nA in all at the five corners. Its clock power while recording is not in the active figure yet (listed in signoff/pending).
   * - R2
     - After a long power-down one summing node leaks away while the other holds, and the restoring step kicks one electrode by about 6 mV, which takes tens of ms to recover through 100 MOhm.
     - Breaks wake-up
     - A transmission gate joins the two summing nodes while bias_en is low, so drift and the restoring step are common mode.
     - The wake-up bench starts once from the power-down operating point with relaxed electrodes and records for 16 ms after release at every corner and over 8 mismatch samples.
   * - R3
     - settle_cycles of 0 releases the switches before the reference runs, and 255 releases them after 258 us.
     - Breaks wake-up for legal pin values
     - The sequencer clamps the count to 48 to 160 cycles.
     - The Icarus testbench runs 0, 47, 48, 72, 160, 161 and 255. The wake-up deck at 48 and 160 cycles has not been run yet.
   * - R4
     - A wake that aborts during settling joins the inverting summing node to an unbiased OTA output and moves it by 0.17 V.
     - Breaks wake-up
     - A 24-cycle starting state lets the bias come up before any settle switch closes, and the join switch equalizes the nodes in power-down.
     - The Icarus testbench aborts a wake at every cycle of starting and settling. The transistor run with a 2 us wake pulse before a full wake has not been made yet.
   * - R5
     - A start-up test against the final value passes a reference that never started, and its 20 us budget leaves no margin.
     - No detection of a dead start
     - The start-up target is the current of an operating point of the started core, and a run that never reaches it gives no figure.
     - Startup bench at every corner (10.3 to 11.8 us), and the planted fault startup_injector_disarmed, which the startup row catches.
   * - R6
     - With pfet_01v8 (threshold near -1 V) neither the follower nor a strong-inversion load has headroom at ss_cold and 1.62 V.
     - Breaks gain and function at 1.62 V
     - Every PMOS in the signal path is pfet_01v8_lvt, and vref sits near 0.6 V.
     - ``make size`` checks 50 mV of saturation margin on every biased device at ss_cold and ss_hot (smallest 110 mV and 80 mV). The loop bench prints A_OL at every corner (73 dB or more).
   * - R7
     - An nfet_01v8 pair of 400 um2 gives about 5 uVrms of flicker noise, 6.0 uVrms in all and an NEF of 4.1.
     - Noise margin, NEF
     - nfet_01v8_lvt pair of 2 x 600 um2, sized from the flicker column of the tables.
     - Noise bench at every corner (4.99 to 6.04 uVrms), NEF 3.49 at tt.
   * - R8
     - A 15 % conductance mismatch between small pseudo-resistors holds CMRR near 62 dB at a 300 Hz low corner.
     - CMRR (stretch)
     - Each pseudo-resistor has 30 um2 of gate in three series devices.
     - CMRR bench over 20 mismatch samples at tt (69.9 dB in the worst sample, so the stretch row misses narrowly). The run at code 1111 has not been made yet.
   * - R9
     - A minimum nfet_01v8 settle switch at ss_cold puts a pole near 60 kHz inside a settle loop that crosses near 160 kHz.
     - Breaks settle-mode phase margin
     - Equal nfet_01v8_lvt settle switches. A scratch operating point at ss_cold gives 8.6 kOhm of on-resistance, which puts the pole with C1 near 880 kHz against the loop bench's settle-mode crossover of 131 kHz.
     - Loop bench in settle mode at every corner (94.9 degrees or more).
   * - R10
     - Clocked transients at five corners and eight mismatch samples take 38 to 71 minutes of CI on two cores.
     - CI time
     - Short transients, and the clock runs only while the sequencer changes state.
     - The wall time of a clean-clone CI run is recorded in the README.
   * - R11
     - Finite loop gain costs 0.5 to 0.6 dB, which brings the ff_hot gain within 0.4 dB of its limit.
     - Gain margin
     - A_OL of at least 66 dB at ff_hot, and C1's unit count centres the typical gain.
     - Loop bench (A_OL 75 dB at ff_hot) and ac bench at every corner (39.5 to 39.7 dB).
   * - S1
     - The OTA's noise while settling is frozen on the summing nodes when the settle switches open, and the output steps by about 118 times that charge error. Devices are silent in a transient, so the wake-up rows cannot see it.
     - Breaks wake-up in a share of wakes
     - Not fixed yet. The case held, and is worse than estimated: the settle-mode .noise estimate gives a three-sigma output step of 12 to 16 mV over the corners, where 4.5 mV is allowed. Of its 40 uVrms at tt, about 31 uVrms comes from vref's follower and the rest from the OTA, as scratch .noise runs with vref held by a large capacitor showed. Even with both noise sources ideal, kT/C on each summing node (about 13 uVrms on 24 pF) leaves 6.6 mV three-sigma at the output, so no switch timing alone meets the row at this capacitor size. Closing it needs larger C1 and C2, a quieter vref, or both.
     - The project's own row release_noise, from the noise bench at every corner (listed in signoff/pending).
   * - S2
     - A wake-up bench that ends 0.3 ms after release cannot see an output error that grows over several R C2 from a slow electrode recovery.
     - Wake-up bench blind to a slow error
     - The relaxed start now records for 16 ms after the wake edge, five R C2 at the specification's lowest low corner of 50 Hz, and the output must stay within 5 mV throughout. The bench runs at the default code, whose low corner is 68 Hz or more at every corner.
     - Wake-up bench at every corner and over 8 mismatch samples.
