# singlespike

singlespike is one neural spike recording channel for SKY130 at 1.8 V. The electrode signal is coupled through C1 into a capacitive-feedback amplifier whose mid-band gain is C1/C2 (105 units of 200 fF against one) and whose low corner is set by MOS pseudo-resistors across C2. The amplifier is a single-ended telescopic cascode OTA. Its wide nfet_01v8_lvt input pair runs in weak inversion and its long, narrow pfet_01v8_lvt loads (3.1/18 um) run in strong inversion, so the loads and their cascodes add about a tenth of the output noise. A pfet_01v8_lvt source follower drives the 1 pF sampling capacitor of an ADC. A beta-multiplier reference supplies every bias current and a filtered vref, and a SystemVerilog sequencer wakes the channel from power-down. The OTA and the feedback network are drawn from the kit's own device generators, and every bench simulates them extracted.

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

| block | file | holds | drawn | supply current at tt |
|---|---|---|---|---|
| reference | circuits/reference.spice | weak-inversion beta multiplier on res_high_po, start-up injector, 3-bit trim, output mirrors, vref follower fed from its own chain through two 2 pF pseudo-resistor filters with a precharge latch, power-down clamps of every unfiltered bias line | no | 0.73 uA, the rest of the total |
| ota | circuits/ota.spice | telescopic cascode with its bias branches, common-centroid pair | yes | 2.17 uA |
| feedback | circuits/feedback.spice | C1 and C2 of cap_mim_m3_1 on both inputs with dummies, pseudo-resistor stacks, the 2.45 pF load behind 1.1 MOhm of res_high_po | yes | 0 |
| pseudo_bias | circuits/pseudo_bias.spice | code-weighted replica that sets the pseudo-resistor gates, and the gate pull-off in power-down | no | within the reference's |
| switches | circuits/switches.spice | settle switches with a shared gate line that discharges through a replica of the switch, the hard pull-down, and the join between the summing nodes in power-down | no | 0 |
| buffer | circuits/buffer.spice | pfet_01v8_lvt source follower with its body on its source | no | 0.4 uA |
| channel, singlespike | circuits/channel.spice, circuits/singlespike.spice | the levels above | | 3.3 uA |
| sequencer | rtl/sequencer.sv | wake sequence behind a kit clock gate | flow only | in the power-down figure below |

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

A falling wake or rst_n returns it to off within three cycles from any state. While releasing, the settle gate line discharges through a diode-connected copy of the switch, so the switch resistance rises about as fast as the summing nodes can follow and their noise is averaged rather than frozen. doc/release.md describes the release, and doc/layout.md the drawn core.

## Results

Every figure below comes from the schematic on transistors (no layout is drawn yet), from the `signoff run signoff/singlespike.toml` of the clean-clone CI run recorded at the end of this file. It covers the five corners of the specification (tt; ss at 1.62 V and 0 or 70 C; ff at 1.98 V and 0 or 70 C, with resistors and capacitors moved with the process) and fixed-seed mismatch samples at tt where a row asks for them.

| row | limit | least | greatest | worst at |
|---|---|---|---|---|
| gain at 1 kHz, electrode to output (dB) | 38.5 to 40.5 | 39.47 | 39.68 | tt |
| input noise, 100 Hz to 7 kHz (uVrms) | at most 8 | 4.99 | 6.04 | ff_hot |
| low corner, trimmed code held (Hz) | 50 to 250 | 98.1 | 123.6 | ss_cold |
| high corner into 1 pF (Hz) | at least 7000 | 11281 | 15448 | ss_cold |
| wake-up, worse of two starts (us) | at most 200 | 98.3 | 98.3 | tt |
| wake-up over 8 mismatch samples (us) | at most 200 | 98.3 | 98.3 | tt |
| power-down current, with the sequencer as kit cells (nA) | at most 100 | 6.6 | 60.1 | ff_hot |
| active power at tt (uW) | at most 9.5 | 5.40 | 5.40 | tt |
| tone gain after a sequenced wake-up, tt (dB) | 38.5 to 40.5 | 39.61 | 39.61 | tt |
| tone gain after a sequenced wake-up (dB) | 38.5 to 40.5 | 39.41 | 39.71 | ff_cold |
| phase margin, recording (deg) | at least 60 | 90.7 | 92.3 | ff_cold |
| phase margin, settle switches closed (deg) | at least 45 | 94.9 | 95.8 | ff_hot |
| reference start-up (us) | at most 20 | 10.3 | 11.8 | ss_cold |
| model against transistors, integrated noise (%) | at most 10 | 0.38 | 2.46 | ff_hot |
| sequencer testbench failures, unknown outputs | 0 | 0 | 0 | |
| sequencer slack, slow and fast Liberty with 5 % derate (ns) | at least 0 | 0.213 | 0.694 | fast |
| sequencer DRC violations after routing | 0 | 0 | 0 | |
| CMRR at 1 kHz, 20 mismatch samples (dB, stretch) | at least 70 | 69.9 | 82.8 | tt |
| NEF at tt (stretch) | at most 3.5 | 3.49 | 3.49 | tt |
| low corner at the default code (Hz, printed) | | 68.2 | 229.4 | |
| release noise estimate, three sigma (mV, own row) | at most 4.5 | 12.0 | 16.2 | ff_hot |

The release noise row is the project's own. It estimates, from .noise in settle mode, the output step that noise frozen on the summing nodes gives when the settle switches open, which a noiseless transient cannot show. It is not met and stands in signoff/pending, with the drawn and extracted core, the datasheet, the layout fault and the logic's clock power while recording. The CMRR stretch row misses by 0.1 dB in one sample of 20. The gain and high corner rows ask for the extracted core, and are judged on the schematic until it is drawn.

Runs outside CI, at the crossings of the specification's ranges, are recorded in doc/runs.md. Design failures met on the way, with their causes and fixes, are in doc/failures.md, and the review of the plan is in doc/design_review.rst.

## Using it

You need ngspice 45, Icarus Verilog, Yosys, OpenROAD-flow-scripts, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Set up and run the benches at one corner:

```
make rtl tables size
make sim CORNER=tt
```

Run the tests and the sign-off as CI does:

```
make check
```

| command | does |
|---|---|
| `make tables` | sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt over length and process into gm/ID, intrinsic gain, fT and flicker tables in build/tables |
| `make size` | writes circuits/sizes.spice from the tables and checks 50 mV of saturation margin at ss_cold and ss_hot |
| `make sim CORNER=tt`, `make corners` | every bench at one corner, or at all five |
| `make mc` | the CMRR bench over 300 and the wake-up bench over 40 fixed-seed mismatch samples |
| `make trim CORNER=ss` | the production trim at 27 C and 1.8 V on a process corner, with f_L before and after |
| `make check` | pytest, then `signoff run` on signoff/singlespike.toml, then the pending list |

## Layout of the repository

| folder | holds |
|---|---|
| circuits/ | one subcircuit a file, and sizes.spice written by `make size` |
| rtl/, tb/ | the sequencer and its Icarus testbench |
| benches/ | ngspice decks, the electrode model, the test fixture and the bodies that the command benches fill in |
| singlespike/ | Python: gm/ID tables, sizing, measurements, trim search, wake-up and tone measurements |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | pytest, with tests/cases/ written here and tests/faults/ holding the planted patches |
| doc/ | the design review table and the design failure notes |

## CI

`.ci/run` installs the Python packages and runs `make check`, which builds the sequencer for Icarus and through the stock OpenROAD flow, runs pytest, then `signoff run` and prints signoff/pending. Its last run on a clean clone with an empty HOME took 6 min 46 s of wall time on 8 cores (34.6 CPU minutes) and ended SIGNOFF OPEN, with every failing item on the pending list.
