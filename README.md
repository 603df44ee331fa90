# singlespike

singlespike is one neural spike recording channel for SKY130 at 1.8 V. The electrode signal is coupled through C1 into a capacitive-feedback amplifier whose mid-band gain is C1/C2 (105 units of 200 fF against one) and whose low corner is set by MOS pseudo-resistors across C2. The amplifier is a single-ended telescopic cascode OTA. Its wide nfet_01v8_lvt input pair runs in weak inversion and its long, narrow pfet_01v8_lvt loads run in strong inversion, so the loads add under a fifth of the pair's noise. A pfet_01v8_lvt source follower drives the 1 pF sampling capacitor of an ADC. A beta-multiplier reference supplies every bias current and vref, and a SystemVerilog sequencer wakes the channel from power-down.

```
            electrode       channel
 in_p ──[Rs, Cdl]──[C1]──┬──[C2 ∥ Rps]──┐
                         └─(-)┌─────┐   │    ┌──────────┐
                              │ ota ├───┴────┤  buffer  ├──► out ── 1 pF
                         ┌─(+)└──▲──┘        └──────────┘
 in_n ──[Rs, Cdl]──[C1]──┴──[C2 ∥ Rps]── vref
                                 │ iota        switches: settle across each Rps,
 ┌──────────────────┐ iota, ibuf,│             join between the summing nodes in power-down
 │ reference (beta  ├ ips, vref, ┴──► pseudo_bias (fl_trim[3:0]) ──► Rps gates
 │ multiplier, trim)│ vwell
 └────────▲─────────┘
          │ bias_en            settle
 ┌────────┴───────────────────────┴─────────────────────┐
 │ sequencer (SystemVerilog): clk, rst_n, wake ──► ready │
 └──────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from the schematic on transistors (no layout is drawn yet), from one `signoff run signoff/singlespike.toml` over the five corners of the specification (tt; ss at 1.62 V and 0 or 70 C; ff at 1.98 V and 0 or 70 C, with resistors and capacitors moved with the process). The figures come from the run made before the CI run recorded below.

| row | limit | least | greatest | worst at |
|---|---|---|---|---|
| gain at 1 kHz, electrode to output (dB) | 38.5 to 40.5 | 39.47 | 39.68 | tt |
| input noise, 100 Hz to 7 kHz (uVrms) | at most 8 | 4.99 | 6.04 | ff_hot |
| low corner, trimmed code held (Hz) | 50 to 250 | 98.1 | 123.6 | ss_cold |
| high corner into 1 pF (Hz) | at least 7000 | 11281 | 15448 | ss_cold |
| wake-up, worse of two starts (us) | at most 200 | 98.3 | 98.3 | tt |
| wake-up over 8 mismatch samples (us) | at most 200 | 98.3 | 98.3 | tt |
| power-down current (nA), analog blocks only | at most 100 | 0.14 | 1.09 | ff_hot |
| active power at tt (uW) | at most 9.5 | 5.39 | 5.39 | tt |
| tone gain after a sequenced wake-up (dB) | 38.5 to 40.5 | 39.41 | 39.71 | ff_cold |
| phase margin, recording (deg) | at least 60 | 90.7 | 92.3 | ff_cold |
| phase margin, settle switches closed (deg) | at least 45 | 94.9 | 95.8 | ff_hot |
| reference start-up (us) | at most 20 | 10.3 | 11.8 | ss_cold |
| sequencer testbench failures, unknown outputs | 0 | 0 | 0 | |
| CMRR at 1 kHz, 20 mismatch samples (dB, stretch) | at least 70 | 69.9 | 82.8 | tt |
| NEF at tt (stretch) | at most 3.5 | 3.49 | 3.49 | tt |
| low corner at the default code (Hz, printed) | | 68.2 | 229.4 | |
| release noise estimate, three sigma (mV, own row) | at most 4.5 | 12.0 | 16.2 | ff_hot |

Not met or not built yet, and listed in signoff/pending: the model and its agreement row, the sequencer's OpenROAD flow and slack rows, the release noise estimate, the drawn and extracted core, the power-down current with the sequencer as kit-cell transistors, the datasheet, two of the four planted faults, and the runs at the specification's crossings. The CMRR stretch row misses by 0.1 dB in one sample of 20.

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
| `make mc` | the CMRR and wake-up benches over 300 fixed-seed mismatch samples |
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

`.ci/run` installs the Python packages and runs `make check`. The wall time of its last run on a clean clone with 8 cores is given below.
