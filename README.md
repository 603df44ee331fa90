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

| block | file | holds | drawn in |
|---|---|---|---|
| reference | circuits/reference.spice | weak-inversion beta multiplier on res_high_po, start-up injector, 3-bit trim, output mirrors, vwell chain, vref follower fed from its own chain through two 2 pF pseudo-resistor filters with a precharge latch whose low side (hold) also holds the pseudo-resistor gate line until settle, power-down clamps of every unfiltered bias line | layout/bias.py |
| ota | circuits/ota.spice | telescopic cascode with its bias branches, common-centroid pair | layout/core.py |
| feedback | circuits/feedback.spice | C1 and C2 of cap_mim_m3_1 on both inputs with dummies, pseudo-resistor stacks, the 2.22 pF load behind 1.1 MOhm of res_high_po | layout/core.py |
| pseudo_bias | circuits/pseudo_bias.spice | code-weighted replica that sets the pseudo-resistor gates, its 2 um code divider boosted while held, the hold clamp, and a short precharge replica switched onto the gate line while settle is high | layout/bias.py |
| switches | circuits/switches.spice | settle switches with a shared gate line that discharges through a replica of the switch, the hard pull-down, the sampled local vref (3.6 pF), 3.6 pF on vref against the record edge's kick, and the join between the summing nodes in power-down | layout/switches.py |
| buffer | circuits/buffer.spice | pfet_01v8_lvt source follower with its body on its source | layout/buffer.py |
| channel, singlespike | circuits/channel.spice, circuits/singlespike.spice | the levels above | |
| sequencer | rtl/sequencer.sv | wake sequence behind a kit clock gate, and a second gate that stops the counter and state while recording | the stock OpenROAD flow |

The supply current of each block is given under Results. The macro `singlespike` has these ports.

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in_p, in_n | input | recording and reference electrodes, each through its own C1 |
| out | output | buffered output for a 1 pF ADC sampling capacitor |
| bias_en | input | from the sequencer: 1 runs the channel, 0 powers it down |
| settle | input | from the sequencer: 1 closes the fast-settle switches, and its fall starts the release |
| record | input | from the sequencer's ready: 1 pulls the settle gates hard to vss, opens vref's precharge and sets the hold latch |
| ib_trim2..0 | input | reference current trim, about 8 % a step, 100 nominal |
| fl_trim3..0 | input | pseudo-resistor bias code, 1000 nominal |

The sequencer (`sequencer` in rtl/sequencer.sv) takes clk, at 1 MHz, rst_n, wake and settle_cycles[7:0], and drives bias_en, settle and ready.

| state | bias_en | settle | ready | length at 1 MHz |
|---|---|---|---|---|
| off | 0 | 0 | 0 | until wake, synchronized in 3 cycles |
| starting | 1 | 0 | 0 | 24 cycles |
| settling | 1 | 1 | 0 | settle_cycles, clamped to 48 to 80 |
| releasing | 1 | 0 | 0 | 64 cycles |
| recording | 1 | 0 | 1 | until wake falls |

A falling wake or rst_n returns it to off within three cycles from any state. While releasing, the settle gate line discharges through a diode-connected copy of the switch, so the switch resistance rises about as fast as the summing nodes can follow and their noise is averaged rather than frozen. doc/release.md describes the release, and doc/layout.md the drawn blocks.

## Results

Every simulated bench of signoff/singlespike.toml runs the cells that it holds extracted, capacitance only. The six analog blocks are extracted from their drawn layouts. The kit's standard cells are extracted from the kit's own layout, because each has a [[cell]] entry with parasitics = "c": the sky130_fd_sc_hd__buf_2 pin buffers of the test fixture and of the d_cosim sequencer wrapper, and every cell type of the kit-cell sequencer in the supply bench. signoff labels a row "on the schematic" and names the cell in its notes whenever a bench simulates a cell from its SPICE netlist, so `make cells` fails when the kit-cell sequencer uses a cell that has no such entry. The supply bench starts the sequencer's flip-flops on node names of the extracted kit layout, so it fails under `signoff sim --schematic`, which takes the kit cells from the kit's SPICE netlist. The start-up bench holds no feedback network or switches. The command benches (trim, cmrr, wakeup, wake_step, release, model) take every block from signoff's netlist alone and fail when ngspice reads a subcircuit twice.

The run covers the five corners of the specification (tt; ss at 1.62 V and 0 or 70 C; ff at 1.98 V and 0 or 70 C, with resistors and capacitors moved with the process) and fixed-seed mismatch samples at tt where a row asks for them, or at ss_cold for the own rows high_corner_mismatch and startup_mismatch. The wake-up rows come from transients, in which ngspice's devices are silent, so the noise that the release freezes is estimated apart by the release bench. The release_error_total row holds the noiseless run's settled output step plus that estimate within the wake-up row's 5 mV band. The second kit clock gate of the sequencer stops its counter and state while recording and leaves only the wake synchronizer clocked.

The channel records from the rise of ready. pseudo_bias holds the pseudo-resistor gate line at vss from power-down until settle rises, and a short precharge replica lands it on the conductive side of its operating point during settling, so the low corner is the trimmed one within about 2 ms of ready. The wake_step bench shows it at the trimmed code of every corner: a 100 uV electrode step 1 ms after ready and one of the other sign 40 ms after ready, each read as an effective low corner from the output's decay (own rows low_corner_after_wake and low_corner_after_wake_spread). The gate_wake bench holds the gate line itself within 3 mV of its operating point 2 ms after ready, and the planted fault pseudo_bias_hold_disarmed must fail it.

<!-- results: written by make datasheet from the last signoff run; edit singlespike/datasheet.py, not this part -->

The figures in this part come from the `signoff run` of signoff/singlespike.toml that finished at 2026-12-26 08:27 UTC on commit 09433a7 with uncommitted changes. It ended SIGNOFF PASS. The drawn blocks' own configurations ran in the same checkout, and doc/datasheet.md gives every corner of every row.

The channel draws these currents at tt while recording.

| part | current (uA) | taken from |
|---|---|---|
| ota | 2.133 | the noise bench, the ground current of a copy of the OTA held at its pins |
| buffer | 0.545 | the noise bench, the supply current of a copy of the buffer held at its pins |
| sequencer as kit cells | 0.104 | the supply bench, the logic's own supply |
| reference, pseudo_bias and the rest | 0.717 | the total less the parts above |
| total | 3.499 | the supply bench, 6.298 uW at 1.8 V |

| row | limit | unit | least | greatest | worst at | status |
|---|---|---|---|---|---|---|
| gain | 38.5 to 40.5 | dB | 39.35 | 39.71 | tt | met |
| noise | at most 8 | uVrms | 4.273 | 5.03 | ss_hot | met |
| low_corner | 50 to 250 | Hz | 100.9 | 128.5 | ss_cold | met |
| high_corner | at least 7000 | Hz | 8509 | 13970 | ss_cold | met |
| wakeup | at most 200 | us | 162.5 | 162.5 | tt | met |
| wakeup_mismatch | at most 200 | us | 162.5 | 162.5 | tt sample 1 | met |
| powerdown_current | at most 100 | nA | 13.23 | 22.38 | ff_hot | met |
| active_power | at most 9.5 | uW | 6.298 | 6.298 | tt | met |
| function_typical | 38.5 to 40.5 | dB | 39.68 | 39.68 | tt | met |
| function | 38.5 to 40.5 | dB | 39.44 | 39.68 | ss_cold | met |
| phase_margin | at least 60 | deg | 101 | 102.3 | ff_cold | met |
| phase_margin_settle | at least 45 | deg | 94.35 | 95.56 | ff_hot | met |
| startup | at most 20 | us | 15.26 | 17.83 | ss_cold | met |
| model_noise | at most 10 | % | 1.572 | 3.423 | ss_hot | met |
| sequencer_bench | at most 0 |  | 0 | 0 |  | met |
| sequencer_reset | at most 0 |  | 0 | 0 |  | met |
| sequencer_slack_slow | at least 0 | ns | 0.933 | 0.933 |  | met |
| sequencer_slack_fast | at least 0 | ns | 0.295 | 0.295 |  | met |
| sequencer_routing | at most 0 |  | 0 | 0 |  | met |
| cmrr | at least 70 | dB | 71.53 | 81.2 | tt sample 7 | met (stretch) |
| nef | at most 3.5 |  | 2.924 | 2.924 | tt | met (stretch) |
| low_corner_untrimmed | printed | Hz | 77.23 | 161.1 |  | printed |
| release_noise | at most 4.5 | mV | 1.937 | 2.379 | ff_hot | met |
| release_error_total | at most 5 | mV | 2.186 | 2.564 | ss_hot | met |
| phase_margin_release | at least 45 | deg | 54.03 | 59.88 | ff_cold | met |
| saturation_margin | at least 50 | mV | 72.25 | 122 | ff_hot | met |
| vref_settling | at most 1 | mV | 0.3305 | 0.5212 | ss_hot | met |
| model_noise_level | at most 8 | uVrms | 4.351 | 5.202 | ss_hot | met |
| low_corner_after_wake | 50 to 250 | Hz | 94.94 | 139.9 | ss_cold | met |
| low_corner_after_wake_spread | at most 0.2 |  | 0.04251 | 0.172 | ss_cold | met |
| gate_line_after_wake | at most 3 | mV | 0.4149 | 1.764 | tt | met |
| startup_mismatch | at most 20 | us | 17.46 | 18.39 | ss_cold sample 8 | met |
| high_corner_mismatch | at least 7000 | Hz | 7827 | 9889 | ss_cold sample 15 | met |

The rows release_noise and release_error_total are estimates from 20 seeded transients of the release at each corner, with noise sources sized from settle-mode .noise. With 20 seeds the one-sided 95 % upper bound of the three-sigma figure is 1.36 times the figure, from the chi-square distribution with 20 degrees of freedom. The total's bound adds the same margin to its noise part.

| corner | release_noise (mV) | 95 % bound (mV) | release_error_total (mV) | total at the bound (mV) |
|---|---|---|---|---|
| tt | 2.138 | 2.902 | 2.232 | 2.997 |
| ss_cold | 1.937 | 2.629 | 2.186 | 2.879 |
| ss_hot | 2.185 | 2.966 | 2.564 | 3.345 |
| ff_cold | 2.115 | 2.871 | 2.28 | 3.037 |
| ff_hot | 2.379 | 3.23 | 2.513 | 3.364 |

At the bound the total reaches 3.364 mV at ff_hot, against its limit of at most 5 mV.

The model bench's wake-up figure (t_wake_model_us) is not a simulated wake-up. It is the length of the sequence, 163 us with 72 settle cycles, plus the time that the block runs' release error takes to decay into the 5 mV band. That error is the output's difference from its recording operating point once record has opened the switches, at most 0.6175 mV from the summing nodes and 0.2674 mV from vref over the corners. The decay adds 0 us, and the figure reads 163 us.

Each drawn block is signed off by its own configuration of kind analog, with DRC in KLayout and Magic, LVS with netgen and one row on the extracted block.

| configuration | row | limit | unit | worst | area (um2) |
|---|---|---|---|---|---|
| signoff/buffer.toml | buffer_gain | at least -0.75 | dB | -0.3974 | 955 |
| signoff/feedback.toml | capacitor_ratio | 99.7 to 105.9 |  | 104.3 | 67801 |
| signoff/ota.toml | open_loop_gain | at least 66 | dB | 71.12 | 24587 |
| signoff/pseudo_bias.toml | code_reach | at least 1.48 |  | 1.75 | 54259 |
| signoff/reference.toml | iota | 96 to 104 | nA | 99.52 | 60790 |
| signoff/switches.toml | settle_switch_resistance | at most 7.3 | kOhm | 4.746 | 12295 |

- Pending, antenna: Magic's antenna check with the kit's rules found nine violations on the drawn switches, reference and pseudo_bias in the review of the drawn channel, and no make target checks the drawn blocks yet.
- Pending, wake-cases: make wake-cases CORNER=ff_hot stops at the power-down edge after the first record on the schematics (ngspice timestep too small at the join switch), while the extracted channel passes the same edge in CI; cause not found.

<!-- end of results -->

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
| `make datasheet` | doc/datasheet.md and its curves, and the results part of this README, from the last `signoff run` in build/signoff |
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

`.ci/run` installs the Python packages and runs `make check`. That rebuilds the tables and sizes and fails if circuits/sizes.spice changes, builds the sequencer for Icarus and through the stock OpenROAD flow, draws every block, runs pytest, then `signoff run` on the seven configurations, writes the datasheet and prints signoff/pending. Its last run on a clean clone with an empty HOME took 101 min 13 s of wall time and 648 CPU minutes on a loaded 8-core host, over the aim of 30 minutes; the run before it, on the same circuits on a quiet host, took 31 min 42 s and 189 CPU minutes. Each of the seven configurations ended SIGNOFF PASS.
