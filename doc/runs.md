# Recorded runs outside CI

These runs are too long or too many for CI, or were made once before the corners counted as closed. Each line names the command that made it. Every figure is from the schematic on transistors.

## Crossings of the specification's ranges

The five corners of the configuration pair slow with 1.62 V and fast with 1.98 V. The crossings below swap the supply, and the trim runs swap the passives against the transistors. They were made with `signoff sim signoff/singlespike.toml BENCH --corner CORNER --at vdd=V` and `python3 -m singlespike.trim --corner PROCESS ...`. Every block kept working. Two figures fell short, as the paragraph below the tables says.

| crossing | gain (dB) | f_H (kHz) | noise (uVrms) | PM (deg) | PM settle (deg) | A_OL (dB) | start-up (us) | wake-up (us) | P active (uW) | I power-down (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff, 70 C, 1.62 V | 39.52 | 14.9 | 6.02 | 92.2 | 94.6 | 74.1 | 10.8 | 98.3 | 5.71 | 1.01 |
| ss, 0 C, 1.98 V | 39.61 | 11.7 | 4.95 | 91.3 | 96.3 | 76.8 | 11.0 | 98.3 | 5.45 | 0.17 |

| trim crossing | f_L at the default code (Hz) | code picked | f_L held (Hz) |
|---|---|---|---|
| ss transistors, low passives | 126.5 | 7 | 108.2 |
| ff transistors, high passives | 135.4 | 6 | 111.9 |
| tt transistors, high passives | 102.1 | 9 | 113.3 |
| tt transistors, low passives | 169.4 | 5 | 116.4 |
| ss, 0 C, 1.98 V | 75.8 | 12 | 109.2 |
| ff, 70 C, 1.62 V | 216.7 | 3 | 116.8 |

The tone gain after a sequenced wake-up is 39.50 dB at ff, 70 C, 1.62 V and 39.56 dB at ss, 0 C, 1.98 V.

Two results fall short. The release noise estimate misses its own row at both crossings (16.1 mV and 12.1 mV three-sigma), as it does at the five corners. CMRR over 20 mismatch samples at the default code is 71.5 dB or more at ss, 0 C, 1.98 V, but only 54.7 dB in the worst sample at ff, 70 C, 1.62 V, where the untrimmed low corner sits near 217 Hz and the pseudo-resistor mismatch weighs more at 1 kHz. CMRR is a stretch row held at tt, so this gates nothing, and it is kept here as a known weakness.

## Mismatch run

`make mc` ran the CMRR bench over 300 fixed-seed mismatch samples and the wake-up bench over 40, both at tt. The run took 4 min 24 s on 8 cores.

| figure | samples | least | greatest | below the row's limit |
|---|---|---|---|---|
| CMRR at 1 kHz (dB, stretch row, at least 70) | 300 | 67.3 | 105.9 | 11 samples |
| wake-up (us, at most 200) | 40 | 98.3 | 98.3 | none |
| largest output error from release to 16 ms, relaxed start (mV) | 40 | | 2.6 | none over 5 mV |
| largest output error after the resumed start (mV) | 40 | | 1.0 | none over 5 mV |

The two error rows were read from the wake-up runs' records (build/signoff/singlespike.sim.wakeup) against each sample's own recording operating point. The relaxed start shows the slow error that mismatch leaves after a start from the power-down point, and its worst sample stays at about half of the 5 mV band.
