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
