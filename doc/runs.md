# Recorded runs outside CI

These runs are too long or too many for CI, or were made once before the corners counted as closed. Each section names the command that made it. The supply crossings simulate every block extracted from its layout, as CI does. The trim, wake-up and CMRR runs made from the command line (`--corner`) build their netlist from the schematics alone.

## Crossings of the specification's ranges

The five corners of the configuration pair slow with 1.62 V and fast with 1.98 V. The crossings below swap the supply. They were made with `make crossings`, which runs `signoff sim signoff/singlespike.toml BENCH --corner CORNER --at vdd=V` for the startup, ac, noise, loop, cmrr, supply, function, wakeup, wake_step, gate_wake, vref and release benches. The run below was made after the pseudo-resistor gate line was held and precharged at wake, the vwell chain raised to 200 nA and the load capacitor cut to 2.22 pF, with every analog block extracted. The ff crossing ran before the kit's standard cells were extracted and before the release bench carried the electrodes' noise, and the supply bench of the ss crossing was run again on its own after the kit-cell netlist was rebuilt (`signoff sim signoff/singlespike.toml supply --corner ss_cold --at vdd=1.98`).

| figure | ff, 70 C, 1.62 V | ss, 0 C, 1.98 V | limit |
|---|---|---|---|
| gain at 1 kHz (dB) | 39.37 | 39.72 | 38.5 to 40.5 |
| f_H (kHz) | 13.58 | 8.82 | at least 7 |
| f_H over 20 mismatch samples (kHz) | 12.62 to 15.33 | 8.11 to 10.22 | at least 7 (own row at ss_cold) |
| noise, 100 Hz to 7 kHz (uVrms) | 4.96 | 4.40 | at most 8 |
| NEF | 3.11 | 2.85 | at most 3.5 (stretch, tt) |
| vref noise, 100 Hz to 7 kHz (uVrms) | 15.9 | 15.6 | printed |
| loads' share of the amplifier's noise (%) | 10.0 | 12.9 | printed |
| smallest saturation margin (mV) | 78.2 | 117.9 | at least 50 |
| phase margin recording, settle, release (deg) | 102.0, 94.2, 58.2 | 101.6, 95.9, 59.3 | 60, 45, 45 |
| A_OL (dB) | 73.8 | 76.6 | 66 in the gain budget |
| start-up, and over 8 mismatch samples (us) | 15.47, 14.10 to 15.83 | 17.34, 17.01 to 17.83 | at most 20 |
| wake-up, 8 mismatch samples (us) | 162.5 | 162.5 | at most 200 |
| tone gain after a sequenced wake-up (dB) | 39.45 | 39.70 | 38.5 to 40.5 |
| low corner after a wake, worse fit (Hz) | 133.0 | 120.1 | 50 to 250 (own row) |
| spread of the two fits of a start | 0.036 | 0.153 | at most 0.2 (own row) |
| gate line 2 ms after ready, code 1000 (mV) | 1.79 | 0.55 | at most 3 (own row) |
| active power, the recording sequencer included (uW) | 6.97 | 5.96 | at most 9.5 (tt) |
| power-down current (nA) | 10.4 | 16.7 | at most 100 |
| vref against its recording point after releasing (mV) | 0.42 | 0.34 | at most 1 |
| release noise estimate, three sigma (mV) | 2.44 | 1.94 | at most 4.5 |
| release total, settled step and three sigma (mV) | not run | 2.14 | at most 5 (own row) |
| CMRR, 20 mismatch samples (dB) | 54.9 to 80.3 | 73.8 to 82.5 | at least 70 (stretch) |

Every block kept working, and every binding row and own row held at both crossings. CMRR missed its stretch limit in 18 of 20 samples at ff, 70 C, 1.62 V, as in the runs before. There the untrimmed low corner sits near 150 Hz, and pseudo-resistor mismatch weighs more at 1 kHz. At ff_hot itself (1.98 V), `python3 -m singlespike.cmrr --corner ff_hot` gave 55.3 dB at the default code and 54.5 dB at the trimmed code without mismatch on the schematics in an earlier run, so the weakness belongs to the fast, hot process and not to the crossing. CI holds the stretch row at tt only.

The trim crossings swap the passives against the transistors. They were made with `python3 -m singlespike.trim --corner PROCESS --res R --cap C` (part of `make crossings`), which builds its netlist from the schematics. The schematics write the code divider's diode and its copies with several fingers to a device, and the kit's model gives a 0.5/2 um finger of an nf=16 device about 20 % more current at 11 pA than a single finger, so these runs read the low corner up to about 30 % lower than the extracted cell, whose fingers are separate devices. The extracted trim at ss_cold picks code 11 (`signoff sim signoff/singlespike.toml trim --corner ss_cold`), where the schematics below pick code 15 for ss with high passives.

| trim crossing, schematics | f_L at the default code (Hz) | code picked | f_L held (Hz) |
|---|---|---|---|
| ss transistors, low passives | 106.6 | 9 | 116.3 |
| ss transistors, high passives | 62.2 | 15 | 106.6 |
| ff transistors, high passives | 145.0 | 5 | 107.2 |
| ff transistors, low passives | 238.9 | 2 | 99.0 |
| tt transistors, high passives | 96.4 | 10 | 116.7 |
| tt transistors, low passives | 162.9 | 5 | 113.0 |

## Wake-up cases

`make wake-cases CORNER=ss_cold` runs the wake-up at both settle clamps, and after a first wake that is aborted in settling (cycle 60) or in releasing (cycle 130), on the schematics. Each figure is the worse of the two starts, and every one of them ends at the rise of ready. The run below was made after the gate line was held and precharged at wake.

| case | ss_cold (us) |
|---|---|
| settle clamp 48 | 138.5 |
| settle clamp 80 | 170.5 |
| wake aborted in settling, then a full wake | 162.5 |
| wake aborted in releasing, then a full wake | 162.5 |

`make wake-cases CORNER=ff_hot` no longer runs on this design. Its first case stops where the first record ends and bias_en falls, with ngspice's "timestep too small" at the source of the power-down join switch (xsw.xinn) on the schematics. It stops the same way with the hold clamp disconnected, and the circuit before the change ran through the same edge (138.5 us). The cause is not found yet. The wake-up and wake_step benches pass the same edge at ff_hot on the extracted channel in CI, and the item stands in signoff/pending.

## Electrode steps after a wake

The wake_step bench (`python3 -m singlespike.wakestep`) first runs the production trim at 27 C and 1.8 V on the corner's process and drives fl_trim with the code it picks. It then wakes the channel twice with the sequencer in d_cosim, as the wakeup bench does: from the power-down operating point, and again after 100 us of power-down that follows the first record. In each start the tissue side of in_p rises by 50 uV and that of in_n falls by 50 uV 1 ms after ready, a rising 100 uV differential step with a 1 us edge, and both return 40 ms after ready. The clock stops after ready and ngspice's time step is limited to 20 us.

Each step's output is fitted from 0.2 to 10 ms after the step with a baseline, an amplitude and tau, and f = 1/(2 pi tau). The baseline is held within half the output's step of its level before the step, so a small tail beside a held step cannot stand for the step's decay. A step that holds over the window reads at the fit's longest tau, 10 s (0.016 Hz). f_low_hz is the fit farthest from 112 Hz, the geometric centre of 50 to 250 Hz, in log frequency, and fl_spread is the larger corner of a start over the smaller, less one, in the worse start. The bench fails only when a simulation or a fit fails, or when a step is missing from the output or misplaced against ready.

The first three columns were made with `signoff sim signoff/singlespike.toml wake_step --corner CORNER` on the extracted channel, and the last with `python3 -m singlespike.wakestep --corner ss_cold --abort-us 2` (part of `make wake-cases`) on the schematics, where the first wake is aborted 2 us after its edge.

| figure | tt | ss_cold | ff_hot | ss_cold, wake aborted 2 us in |
|---|---|---|---|---|
| trimmed code | 8 | 11 | 6 | 15 |
| first start, rising step (Hz) | 111.7 | 95.0 | 134.3 | 84.8 |
| first start, falling step (Hz) | 122.8 | 111.4 | 140.1 | 99.5 |
| second start, rising step (Hz) | 111.6 | 96.4 | 134.3 | 84.7 |
| second start, falling step (Hz) | 122.8 | 111.4 | 139.9 | 99.5 |
| f_low_hz (Hz) | 122.8 | 95.0 | 140.1 | 84.7 |
| fl_spread | 0.100 | 0.173 | 0.043 | 0.174 |
| vgps error at ready, first and second start (mV) | -22.5, -21.7 | 0.1, -3.4 | -41.8, -41.5 | -14.7, -14.5 |
| vgps error 2 ms after ready, first and second start (mV) | -1.74, -1.70 | 0.82, 0.16 | -3.07, -3.02 | 0.10, 0.09 |

Each start's two steps differ by 4 to 17 % even where vgps has settled to a fraction of a millivolt, as at ss_cold. The likely cause is the pseudo-resistors' own asymmetry, since the 9.6 mV output step falls across a three-device stack in weak inversion, but no run has separated it from the fit. Before the gate line was held and precharged at wake, the same bench at tt read 0.095 Hz for the step 1 ms after ready, with vgps still 864 mV above its operating point.

The 20 us step limit costs little accuracy: with 2 us every figure of a schematic run at tt stayed within 2 %. Most of the run time goes to the windows around each wake in which the clock runs (0.2 ms and 0.5 ms), which hold about 80 % of the transient's time points. The function bench takes 1 min 6 s at tt on the extracted channel, against the 1 min 52 s of this bench's transient and 24 s of its trim.

The settled figure lies above the low corner of the AC sweep at the same code (126.9 Hz against 116.7 Hz at code 7 on the schematics), because the decay is not exactly single-pole: fitted from 1 ms or 2 ms after the step instead of 0.2 ms, the same record reads 122.9 Hz or 120.5 Hz.

## CMRR at code 1111

`python3 -m singlespike.cmrr --corner tt --code 15` gave 78.41 dB without mismatch. Over the seeds 1 to 20 of that command (not signoff's draw) CMRR ranged from 66.7 to 88.5 dB, with a mean of 75.7 dB. The pseudo-resistors' conductance, and with it their mismatch, is largest at the highest code, as the plan's review expected.

## Mismatch run of the first cut

`make mc` last ran on the first cut, before the tracked release, the filtered vref and the drawn core. It gave CMRR of 67.3 to 105.9 dB over 300 samples (11 below 70 dB) and a wake-up of 98.3 us over 40 samples, at tt. It has not been repeated on the present design. The CMRR bench now runs a trim search for every sample, so 300 samples cost about 50 CPU minutes.
