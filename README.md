# singlespike

singlespike is a neural spike recording channel for SKY130, with every analog block drawn. You run every bench of the channel at one corner, building the sequencer, its kit-cell netlist and the drawn layout first, with

```
make sim CORNER=tt
```

and the tests and the whole sign-off, as CI does, with

```
make check
```

singlespike is one neural spike recording channel for SKY130 at 1.8 V. The electrode signal is coupled through C1 into a capacitive-feedback amplifier whose mid-band gain is C1/C2 (105 units of 200 fF against one) and whose low corner is set by MOS pseudo-resistors across C2. The amplifier is a single-ended telescopic cascode OTA. Its wide nfet_01v8_lvt input pair runs in weak inversion and its long, narrow pfet_01v8_lvt loads (3.1/18 um) run in strong inversion, so the loads and their cascodes add about a tenth of the output noise. A pfet_01v8_lvt source follower drives the 1 pF sampling capacitor of an ADC. A beta-multiplier reference supplies every bias current and a filtered vref, and a SystemVerilog sequencer wakes the channel from power-down. Every analog block is drawn from the kit's own device generators, and every bench simulates the channel extracted from that layout. doc/datasheet.md is the datasheet, written from the last sign-off run.

```
            electrode       channel
 in_p ──[Rs, Cdl]──[C1]──┬──[C2 ∥ Rps]──┐
                         └─(-)┌─────┐   │    ┌──────────┐
                              │ ota ├───┴─┬──┤  buffer  ├──► out ── 1 pF
                         ┌─(+)└──▲──┘     │  └──────────┘
 in_n ──[Rs, Cdl]──[C1]──┴──[C2 ∥ Rps]── vref     [Rl]──[CL] (f_H and the release zero)
                                 │ iota
 ┌──────────────────┐ iota, ibuf,│        switches: settle across each Rps with a tracked release,
 │ reference (beta  ├ ips, vref, ┴──►     join between the summing nodes in power-down
 │ multiplier, trim,│ vwell          pseudo_bias (fl_trim[3:0]) ──► Rps gates
 │ filtered vref)   │
 └────────▲─────────┘
          │ bias_en          settle, record
 ┌────────┴──────────────────────┴───────────────────────┐
 │ sequencer (SystemVerilog): clk, rst_n, wake ──► ready  │
 └────────────────────────────────────────────────────────┘
```

## Blocks

| block | file | holds | drawn in | supply current at tt |
|---|---|---|---|---|
| reference | circuits/reference.spice | weak-inversion beta multiplier on res_high_po, start-up injector, 3-bit trim, output mirrors, vref follower fed from its own chain through two 2 pF pseudo-resistor filters with a precharge latch, power-down clamps of every unfiltered bias line | layout/bias.py | 0.73 uA, the rest of the total |
| ota | circuits/ota.spice | telescopic cascode with its bias branches, common-centroid pair | layout/core.py | 2.17 uA |
| feedback | circuits/feedback.spice | C1 and C2 of cap_mim_m3_1 on both inputs with dummies, pseudo-resistor stacks, the 2.22 pF load behind 1.1 MOhm of res_high_po | layout/core.py | 0 |
| pseudo_bias | circuits/pseudo_bias.spice | code-weighted replica that sets the pseudo-resistor gates, and the gate pull-off in power-down | layout/bias.py | within the reference's |
| switches | circuits/switches.spice | settle switches with a shared gate line that discharges through a replica of the switch, the hard pull-down, the sampled local vref (3.6 pF), 3.6 pF on vref against the record edge's kick, and the join between the summing nodes in power-down | layout/switches.py | 0 |
| buffer | circuits/buffer.spice | pfet_01v8_lvt source follower with its body on its source | layout/buffer.py | 0.4 uA |
| channel, singlespike | circuits/channel.spice, circuits/singlespike.spice | the levels above | | 3.3 uA |
| sequencer | rtl/sequencer.sv | wake sequence behind a kit clock gate, and a second gate that stops the counter and state while recording | the stock OpenROAD flow | in the power-down figure below |

The OTA's current comes from the noise bench (its ground current), the total from the supply bench (3.30 uA, 5.94 uW at tt), and the reference's share is what remains after the OTA and the buffer. The macro `singlespike` has these ports.

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in_p, in_n | input | recording and reference electrodes, each through its own C1 |
| out | output | buffered output for a 1 pF ADC sampling capacitor |
| bias_en | input | from the sequencer: 1 runs the channel, 0 powers it down |
| settle | input | from the sequencer: 1 closes the fast-settle switches, and its fall starts the release |
| record | input | from the sequencer's ready: 1 pulls the settle gates hard to vss and opens vref's precharge |
| ib_trim2..0 | input | reference current trim, about 8 % a step, 100 nominal |
| fl_trim3..0 | input | pseudo-resistor bias code, 1000 nominal |

The sequencer (`sequencer` in rtl/sequencer.sv) takes clk, rst_n, wake and settle_cycles[7:0], and drives bias_en, settle and ready.

| state | bias_en | settle | ready | length at 1 MHz |
|---|---|---|---|---|
| off | 0 | 0 | 0 | until wake, synchronized in 3 cycles |
| starting | 1 | 0 | 0 | 24 cycles |
| settling | 1 | 1 | 0 | settle_cycles, clamped to 48 to 80 |
| releasing | 1 | 0 | 0 | 64 cycles |
| recording | 1 | 0 | 1 | until wake falls |

A falling wake or rst_n returns it to off within three cycles from any state. While releasing, the settle gate line discharges through a diode-connected copy of the switch, so the switch resistance rises about as fast as the summing nodes can follow and their noise is averaged rather than frozen. doc/release.md describes the release, and doc/layout.md the drawn blocks.

## Results

doc/datasheet.md gives every row at every corner with its limit, worst figure, margin and source, and the curves, all written by `make datasheet` from the `signoff run` of the clean-clone CI run recorded at the end of this file. Every bench of that run simulates all six analog blocks extracted from their layouts (capacitance only), except where a bench holds fewer blocks (the start-up bench has no feedback network or switches). signoff's own report still labels the rows "on the schematic", and its notes name the kit's standard cells (the pin buffers of the benches and the kit-cell sequencer of the supply bench) as simulated from the kit's SPICE netlist with no layout extracted. The run covers the five corners of the specification (tt; ss at 1.62 V and 0 or 70 C; ff at 1.98 V and 0 or 70 C, with resistors and capacitors moved with the process) and fixed-seed mismatch samples at tt where a row asks for them. All seven configurations ended SIGNOFF PASS.

| row | limit | least | greatest | worst at |
|---|---|---|---|---|
| gain at 1 kHz, electrode to output (dB) | 38.5 to 40.5 | 39.36 | 39.71 | tt |
| input noise, 100 Hz to 7 kHz (uVrms) | at most 8 | 4.27 | 5.02 | ss_hot |
| low corner, trimmed code held (Hz) | 50 to 250 | 107.9 | 117.7 | ss_cold |
| high corner into 1 pF (Hz) | at least 7000 | 7802 | 12710 | ss_cold |
| wake-up, worse of two starts (us) | at most 200 | 162.5 | 162.5 | every corner |
| wake-up over 8 mismatch samples (us) | at most 200 | 162.5 | 162.5 | every sample |
| power-down current, with the sequencer as kit cells (nA) | at most 100 | 6.28 | 14.5 | ff_hot |
| active power at tt, the recording sequencer's clock included (uW) | at most 9.5 | 5.93 | 5.93 | tt |
| tone gain after a sequenced wake-up, tt (dB) | 38.5 to 40.5 | 39.59 | 39.59 | tt |
| tone gain after a sequenced wake-up (dB) | 38.5 to 40.5 | 39.37 | 39.61 | ff_hot |
| phase margin, recording (deg) | at least 60 | 101.2 | 102.6 | ff_cold |
| phase margin, settle switches closed (deg) | at least 45 | 94.4 | 95.6 | ff_hot |
| reference start-up with its real loads (us) | at most 20 | 14.8 | 18.3 | ss_cold |
| model against transistors, integrated noise (%) | at most 10 | 1.43 | 3.41 | ss_hot |
| sequencer testbench failures, unknown outputs | 0 | 0 | 0 | |
| sequencer slack, slow and fast Liberty with 5 % derate (ns) | at least 0 | 0.295 | 0.933 | fast |
| sequencer DRC violations after routing | 0 | 0 | 0 | |
| CMRR at 1 kHz, 20 mismatch samples, default and trimmed code (dB, stretch) | at least 70 | 69.04 | 81.4 | tt |
| NEF at tt (stretch) | at most 3.5 | 2.92 | 2.92 | tt |
| low corner at the default code (Hz, printed) | | 82.0 | 148.1 | |
| release noise estimate, three sigma (mV, own row) | at most 4.5 | 2.12 | 2.40 | ff_hot |
| phase margin over the release, 10 kOhm to 1 GOhm (deg, own row) | at least 45 | 57.8 | 59.9 | ff_cold |
| smallest saturation margin of every biased device (mV, own row) | at least 50 | 69.3 | 124.4 | ff_hot |
| vref from the end of releasing (mV, own row) | at most 1 | 0.27 | 0.50 | ss_hot |
| the model's own input noise (uVrms, own row) | at most 8 | 4.34 | 5.19 | ss_hot |

Each drawn block has its own configuration of kind analog, with DRC in KLayout and Magic, LVS with netgen and one row on the extracted block at tt, ss_cold and ff_hot (the reference's at tt alone).

| configuration | row | limit | worst | area |
|---|---|---|---|---|
| signoff/ota.toml | open-loop gain at 10 Hz (dB) | at least 66 | 71.1 | 24,587 um2 |
| signoff/feedback.toml | C1/C2 from the extracted network | 99.7 to 105.9 | 104.3 | 68,135 um2 |
| signoff/switches.toml | on-resistance of a settle switch while settling (kOhm) | at most 7.3 | 4.75 | 12,295 um2 |
| signoff/buffer.toml | buffer gain at 1 kHz into 1 pF (dB) | at least -0.75 | -0.397 | 955 um2 |
| signoff/reference.toml | iota at code 100 (nA) | 96 to 104 | 99.5 | 69,418 um2 |
| signoff/pseudo_bias.toml | replica current at code 15 over code 1000 | at least 1.48 | 1.762 | 54,616 um2 |

The logic draws 0.090 uW of the 5.93 uW at tt while recording (1.5 %), with a second kit clock gate that stops its counter and state and leaves only the wake synchronizer clocked. The wake-up figure comes from a transient, in which ngspice's devices are silent, so it includes no noise. Every start ends at the rise of ready, 162.5 us after the wake edge with 72 settle cycles, because the output is already within its 5 mV band when the releasing state ends. The model's own wake-up figure, from a block run of the tracked release and vref's filters, is 163 us at every corner. The noise that the release freezes is estimated apart, by the release bench (20 seeded transients with sources sized from .noise, at every corner), and it stays within 2.40 mV three-sigma. The noise bench's printed figures at every corner include vref's noise (16.0 to 17.5 uVrms from 100 Hz to 7 kHz), gm_load/gm_pair (0.16 to 0.19), and the share of the loads and their cascodes in the amplifier's output noise (9.9 to 13.0 %).

The CMRR stretch row misses by 0.96 dB in two samples of 20. The thinnest binding margins are the start-up at ss_cold (1.7 us) and f_H at ss_cold (11.5 %). Nothing stands in signoff/pending.

Runs outside CI, at the crossings of the specification's ranges and at the settle clamps, are recorded in doc/runs.md. Design failures met on the way, with their causes and fixes, are in doc/failures.md, and the reviews are in doc/design_review.rst.

## Using it

You need ngspice 45, Magic and netgen with the sky130A PDK under `$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD-flow-scripts, Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| command | does |
|---|---|
| `make tables` | sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt over length and process into gm/ID, intrinsic gain, fT and flicker tables in build/tables |
| `make size` | writes circuits/sizes.spice from the tables and checks 50 mV of saturation margin at ss_cold and ss_hot |
| `make layout` | draws all six analog blocks into build/layout from the kit's Magic generators, the core with the sizes of circuits/sizes.spice |
| `make layout-picture` | draws the blocks and writes the three layout pictures in doc/ |
| `make sim CORNER=tt`, `make corners` | every bench at one corner, or at all five, on the extracted channel, after building the sequencer, its kit-cell netlist and the layout |
| `make mc` | the CMRR bench over 300 and the wake-up bench over 40 fixed-seed mismatch samples |
| `make crossings` | the benches at ff, 70 C, 1.62 V and at ss, 0 C, 1.98 V, and the trim with the passives swapped |
| `make trim CORNER=ss` | the production trim at 27 C and 1.8 V on a process corner, with f_L before and after |
| `make wake-cases CORNER=ss_cold` | wake-ups at both settle clamps and after wakes aborted in settling and in releasing, and the electrode steps after a wake aborted 2 us in |
| `make model CORNER=tt` | the model's block runs and its comparison with the transistors, on the schematics |
| `make datasheet` | doc/datasheet.md and its curves from the last `signoff run` in build/signoff |
| `make check` | the sizes rebuilt and compared, pytest, then `signoff run` on the six block configurations and on signoff/singlespike.toml, the datasheet, and the pending list |

`make trim`, `make wake-cases`, `make model` and the command-line runs of the Python benches build their netlist from the schematics, while `make sim`, `make corners` and `make crossings` go through signoff and simulate the extracted channel.

## Layout of the repository

| folder | holds |
|---|---|
| circuits/ | one subcircuit a file, and sizes.spice written by `make size` |
| layout/ | the drawing helpers (draw.py), one gdstk script for each family of blocks, the Magic device list and the picture generator |
| rtl/, tb/ | the sequencer and its Icarus testbench |
| benches/ | ngspice decks, the electrode model, the test fixture and the bodies that the command benches fill in |
| singlespike/ | Python: gm/ID tables, sizing, corners and netlists, measurements, trim search, the model and its block runs, release, CMRR, wake-up, electrode-step and tone measurements, the kit-cell netlist of the sequencer, and the datasheet generator |
| signoff/ | the configurations, the copied limits and the pending list |
| tests/ | pytest, with tests/cases/ written here and tests/faults/ holding the planted patches |
| doc/ | the datasheet and its curves (generated), the design review table, the design failure notes, the recorded runs, the release and layout notes, and the layout pictures |

## CI

`.ci/run` installs the Python packages and runs `make check`. That rebuilds the tables and sizes and fails if circuits/sizes.spice changes, builds the sequencer for Icarus and through the stock OpenROAD flow, draws every block, runs pytest, then `signoff run` on the seven configurations, writes the datasheet and prints signoff/pending. Its last run on a clean clone with an empty HOME took 33 min 20 s of wall time on 8 cores. Each of the seven configurations ended SIGNOFF PASS.
