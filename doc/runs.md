# Recorded runs outside CI

These runs are too long or too many for CI, or were made once before the corners counted as closed. Each section names the command that made it. The supply crossings simulate the ota and feedback extracted from the drawn core and the other blocks as schematics, as CI does. The trim, wake-up and CMRR runs made from the command line (`--corner`) build their netlist from the schematics alone.

## Crossings of the specification's ranges

The five corners of the configuration pair slow with 1.62 V and fast with 1.98 V. The crossings below swap the supply. They were made with `make crossings`, which runs `signoff sim signoff/singlespike.toml BENCH --corner CORNER --at vdd=V` for the startup, ac, noise, loop, cmrr, supply, function, wakeup, vref and release benches.

| figure | ff, 70 C, 1.62 V | ss, 0 C, 1.98 V | limit |
|---|---|---|---|
| gain at 1 kHz (dB) | 39.50 | 39.72 | 38.5 to 40.5 |
| f_H (kHz) | 12.39 | 8.22 | at least 7 |
| noise, 100 Hz to 7 kHz (uVrms) | 5.15 | 4.38 | at most 8 |
| NEF | 3.27 | 2.87 | at most 3.5 (stretch, tt) |
| vref noise, 100 Hz to 7 kHz (uVrms) | 17.1 | 16.4 | printed |
| loads' share of the amplifier's noise (%) | 9.0 | 12.7 | printed |
| smallest saturation margin (mV) | 78.7 | 127.8 | at least 50 |
| phase margin recording, settle, release (deg) | 102.7, 94.3, 58.7 | 102.0, 95.9, 59.6 | 60, 45, 45 |
| A_OL (dB) | 74.1 | 76.7 | 66 in the gain budget |
| start-up (us) | 12.98 | 13.26 | at most 20 |
| wake-up, 8 mismatch samples (us) | 162.5 | 162.5 | at most 200 |
| tone gain after a sequenced wake-up (dB) | 39.41 | 39.63 | 38.5 to 40.5 |
| active power (uW) | 6.63 | 5.65 | at most 9.5 (tt) |
| power-down current (nA) | 21.4 | 11.8 | at most 100 |
| vref against its recording point after releasing (mV) | 0.59 | 0.43 | at most 1 |
| release noise estimate, three sigma (mV) | 2.50 | 2.36 | at most 4.5 |
| CMRR, 20 mismatch samples (dB) | 53.1 to 74.3 | 70.98 to 84.8 | at least 70 (stretch) |

Every block kept working, and every binding row and own row held at both crossings. CMRR missed its stretch limit in 15 of 20 samples at ff, 70 C, 1.62 V. There the untrimmed low corner sits near 200 Hz, and pseudo-resistor mismatch weighs more at 1 kHz. At ff_hot itself (1.98 V), `python3 -m singlespike.cmrr --corner ff_hot` gives 55.3 dB at the default code and 54.5 dB at the trimmed code without mismatch, so the weakness belongs to the fast, hot process and not to the crossing. CI holds the stretch row at tt only. The first run at ss, 0 C, 1.98 V gave no CMRR figure: in mismatch sample 10, code 0 put f_L near 1 Hz, below the trim sweep's start, and the search stopped. The sweep now starts at 0.1 Hz, and the rerun gave the figure above.

The trim crossings swap the passives against the transistors. They were made with `python3 -m singlespike.trim --corner PROCESS --res R --cap C` (part of `make crossings`).

| trim crossing | f_L at the default code (Hz) | code picked | f_L held (Hz) |
|---|---|---|---|
| ss transistors, low passives | 126.6 | 7 | 108.4 |
| ss transistors, high passives | 75.6 | 12 | 108.5 |
| ff transistors, high passives | 134.6 | 6 | 111.2 |
| ff transistors, low passives | 219.9 | 3 | 117.1 |
| tt transistors, high passives | 101.7 | 9 | 112.9 |
| tt transistors, low passives | 169.1 | 5 | 116.2 |

## Wake-up cases

`make wake-cases CORNER=ss_cold` and `make wake-cases CORNER=ff_hot` run the wake-up at both settle clamps, and after a first wake that is aborted in settling (cycle 60) or in releasing (cycle 130). Each figure is the worse of the two starts, and every one of them ends at the rise of ready.

| case | ss_cold (us) | ff_hot (us) |
|---|---|---|
| settle clamp 48 | 138.5 | 138.5 |
| settle clamp 80 | 170.5 | 170.5 |
| wake aborted in settling, then a full wake | 162.5 | 162.5 |
| wake aborted in releasing, then a full wake | 162.5 | 162.5 |

## CMRR at code 1111

`python3 -m singlespike.cmrr --corner tt --code 15` gave 78.41 dB without mismatch. Over the seeds 1 to 20 of that command (not signoff's draw) CMRR ranged from 66.7 to 88.5 dB, with a mean of 75.7 dB. The pseudo-resistors' conductance, and with it their mismatch, is largest at the highest code, as the plan's review expected.

## Mismatch run of the first cut

`make mc` last ran on the first cut, before the tracked release, the filtered vref and the drawn core. It gave CMRR of 67.3 to 105.9 dB over 300 samples (11 below 70 dB) and a wake-up of 98.3 us over 40 samples, at tt. It has not been repeated on the present design. The CMRR bench now runs a trim search for every sample, so 300 samples cost about 50 CPU minutes.
