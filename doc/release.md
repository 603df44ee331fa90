# Settle switch release

The two settle switches share one gate line. While settle is asserted the line is held at vdd, and the switches (xsm across C2 on the inverting side, xsp from the non-inverting summing node to vref) settle both summing nodes in a few microseconds. When settle falls, the line is not pulled down at once. It discharges through xrep, a diode-connected copy of the switch with the same body, so its current falls as about n U_T C_g / t and the switch resistance rises in proportion to t / C_g. With C_g near C2 the product R(t) C2 stays near the time since the release began, and the summing nodes follow the loop while their noise is averaged instead of sampled. When record rises the line is pulled hard to vss, and it is pulled to vss from bias_en alone whenever the channel is powered down, so an aborted wake never leaves the switches half closed.

## Gate line

| device | role |
|---|---|
| xup1, xup2 | pull the line to vdd while settle and bias_en are both high |
| xcg | C_g, 192 fF of MIM between the line and vloc, to which the three gates add 3 to 5 fF |
| xrep, xrsw | the replica and its connection, closed only while settle is low |
| xcloc, xsample | vloc, the local copy of vref, sampled while settle is high |
| xdn_off | pulls the line to vss while bias_en is low |
| xdn_rec, xdn_set | pull the line to vss while record is high and settle is low |

The replica carries tens of microamperes in the first 100 ns of a release. That current never reaches vref, because the replica's source sits on vloc and C_g's bottom plate is on vloc too, so the discharge circulates through C_g. Only the gates' own charge and the line's wiring land on vloc (3.6 pF), which lifts it about 11 mV above vref at tt in the drawn switches. xsample opens on settle itself, one inverter delay before xrsw closes on settle_b, so the two never conduct together.

Note that the pull-up and pull-down devices are long or high-threshold on purpose. With minimum-length devices about 1 nA leaked into the line at ff_hot, more than the replica carries after 10 us, and the line stopped falling.

## Matching

The replica and both switches are sized 0.84/0.3, four times the minimum area at the same W/L, because the release relies on their subthreshold matching. A fixed-seed DC check was run in a scratch deck over 30 mismatch samples of the kit at tt (seeds 1 to 30, mismatch switch on). In each sample the replica was set to the current that gives 250 MOhm in the nominal switch, and both switches were read at the gate voltage that the replica then takes. The table gives the standard deviation of log10 of the resistance.

| size | xsm against the replica | xsp against the replica | xsm against xsp |
|---|---|---|---|
| 0.42/0.15 | 0.36 | 0.38 | 0.35 |
| 0.84/0.3 | 0.18 | 0.20 | 0.20 |

A three-sigma pair now differs by a factor of about 4, where it differed by 11 at the minimum size.

Note that the longer devices also changed the value of C_g that the release needs. The replica conducts with its gate voltage across drain and source, while the switches see almost none, so drain-induced barrier lowering lifts the replica's current above the switch's. For a switch at 250 MOhm the replica carries 235 pA at 0.42/0.15 and 149 pA at 0.84/0.3. The minimum devices therefore needed C_g near 1.6 C2, and the larger ones need it near C2. The switch's resistance with the line at vdd is 1.8 to 6.0 kOhm over the corners (6.0 kOhm at ss_hot), which puts its pole with C1 above 1.2 MHz.

## States

| state | bias_en | settle | record | gate line |
|---|---|---|---|---|
| power-down | 0 | 0 | 0 | vss |
| starting | 1 | 0 | 0 | vss |
| settling | 1 | 1 | 0 | vdd, vloc sampled |
| releasing | 1 | 0 | 0 | discharging through the replica |
| recording | 1 | 0 | 1 | vss |

The benches settle for 72 us and release for 64 us, which the sequencer's releasing state sets.

## Release bench

The release bench (`python3 -m singlespike.release`, run by signoff as the command bench `release`) prints `release_noise_3sigma_mv`, which is an estimate. You can run it at one corner with `signoff sim signoff/singlespike.toml release --corner ss_cold`, or outside signoff with `python3 -m singlespike.release --corner ss_cold`. It takes about three CPU minutes a corner.

The bench first runs settle-mode .noise at the summing-node charge probe and prints the share of each device group. The drawn OTA's devices carry the extractor's names (x0, x1, ...), so its groups go by model: nfet_01v8_lvt is ota_pair, pfet_01v8_lvt is ota_loads (the loads and the pmos cascodes), and the rest is ota_other. The bench then lumps every significant contributor at one injection point:

- the reference and pseudo_bias as a noise current into vref, sized from a .noise run at vref in record mode, where the precharge switches are open as they are while releasing,
- what settle mode adds to that at vref, as a noise current into the reference's vcopy, so the filters sample it when the precharge opens at the fall of settle and then hold it,
- the whole OTA as a noise voltage in series with its non-inverting input, sized from the charge probe,
- each settle switch as a noise current of 4kT g(t) across it, where g(t) comes from a copy of the switch at the gate line's voltage, scaled to the switch's own .noise density in settle mode,
- each electrode (its 10 kOhm series resistance and the rest of its model) as a noise voltage at its tissue side, sized from the charge probe.

The groups that no seeded source stands for (the pseudo-resistors, shunted by the closed switches, the buffer and the rest) may carry at most 5 % of the settle-mode noise power, so the estimate reads at most about 2.5 % low. The bench prints that share as `share_unseeded_pct` and fails above the bound, before it runs any transient.

With the precharge open, the reference puts about 17 uVrms on vref from 100 Hz to 7 kHz, against about 130 uVrms with it closed. Both figures are printed (`vref_record_inband_uvrms`, `vref_settle_inband_uvrms`).

The seeded records are numpy's, shaped in frequency from these densities between 100 Hz and 2 MHz, so the decks set no ngspice seed and a mismatch sample keeps signoff's own draw. Every deck holds the same devices in the same order. Each source starts from its part below 10 kHz, because the transient's operating point holds the first value as if it had always been there. A fast first sample settled vcopy and vref millivolts away from their noiseless values, and the release froze the remainder (5.7 mV three sigma at ss_cold, against 2.3 mV once the start was fixed). The bench prints the ratio of each record's rms to its density (it fails beyond 10 %). Each of the 20 seeds runs a transient from the settle-mode operating point: 20 us of settling, the 64 us release, then record. The error is the output's mean difference from the noiseless run over the last microsecond, with the sources still running, and the figure is three times its rms. Slow noise frozen on the summing nodes is cancelled by the same noise carrying on, so the output is compared rather than the frozen charge. The figure also holds the ordinary recording noise at the output over that microsecond, which makes it somewhat pessimistic.

The noiseless run also prints the release checks: the switch resistance at the end of the release, R C2 / t from 2 us to 64 us, the output step and peak against the recording operating point, and vref's largest disturbance. The step (`release_step_mv`) is the noiseless output's mean difference from the recording operating point over the same last microsecond, 2 us after record rises, so the record edge's kick has passed. `release_error_total_mv` is the step's size plus the three-sigma estimate, and the own row release_error_total holds it within the wake-up row's 5 mV band, because a noisy wake must end in that band too. The conductance is averaged over 1 us and read up to 50 ns before record rises, because the sense copies' currents alternate from one time step to the next by picoamperes.

## Loop bench

The loop bench also holds the gate line at fixed voltages through a 1 Ohm tie from a bench source to the switches' own gate line, stepping it 10 mV down from vdd until the switch passes 1 GOhm. Every point from 10 kOhm up is counted, and `pm_release_deg` is the worst phase margin. A 1.1 MOhm poly resistor (xrl) in series with the 2.45 pF load puts a zero near 60 kHz, which holds that margin above 45 degrees where it fell to 34 degrees near 6 MOhm without it. It lowers f_H at tt from 12.9 to 11.0 kHz. The extracted loop run is only meaningful on a layout that holds xrl, which the drawn core does.

## Results

The figures below come from the release and loop benches of the clean-clone CI run recorded in doc/datasheet.md, in which every block is extracted from its layout. That run's release bench had no electrode sources yet. R C2 / t uses the corner's own C2, which the capacitor corner moves from 180 fF (ff) to 234 fF (ss).

| corner | R at 64 us (MOhm) | R C2 / t | output step (mV) | output peak (mV) | vref disturbance (mV) | release noise, 3 sigma (mV) | release phase margin (deg) | settle phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 184 | 0.60 to 0.62 | +0.08 | 1.37 | 0.53 | 2.21 | 58.8 | 95.6 |
| ss_cold | 201 | 0.71 to 0.75 | -0.09 | 1.38 | 0.28 | 2.12 | 58.3 | 95.6 |
| ss_hot | 179 | 0.66 to 0.69 | +0.47 | 0.82 | 0.32 | 2.36 | 59.9 | 95.2 |
| ff_cold | 174 | 0.49 to 0.52 | -0.05 | 1.69 | 0.80 | 2.12 | 57.8 | 95.6 |
| ff_hot | 168 | 0.48 to 0.50 | -0.17 | 1.77 | 0.80 | 2.40 | 58.9 | 94.3 |

The drawn gate line carries about 30 fF of wiring, which the replica discharges onto vloc. C_loc is 3.6 pF for that reason. R C2 / t stays below one at every corner, lowest at ff, near 0.5. With only the core extracted and C_loc at 0.97 pF the same benches gave R C2 / t of 0.74 to 1.02 and a release noise of 2.20 to 2.64 mV.

Before the switches and bias cells were drawn, the same benches on the schematics alone (`--schematic`) gave a release noise of 2.28 to 2.58 mV, release margins of 57.3 to 63.7 degrees and settle margins of 94.1 to 96.4 degrees.

With the electrode sources, the settled step and the total, `signoff sim signoff/singlespike.toml release --corner tt` and `--corner ff_hot` gave the figures below, with every block and every kit cell extracted. Each corner took about 9 minutes of one core.

| corner | electrodes' share (%) | share with no source (%) | output step (mV) | release noise, 3 sigma (mV) | release total (mV) |
|---|---|---|---|---|---|
| tt | 8.82 | 1.07 | +0.10 | 2.08 | 2.18 |
| ff_hot | 9.28 | 0.89 | -0.16 | 2.33 | 2.50 |

Adding the electrode sources lowered the tt estimate from 2.21 to 2.08 mV. The bench's own 20 seed decks, rerun in a scratch script with vnep and vnen held at zero, gave 2.21 mV again. The electrodes' own part of the error was 0.99 mV three sigma, and in these 20 seeds it correlated at -0.36 with the rest, so the sum came out lower. With 20 seeds the figure is known to about 16 %. The one-sided 95 % bound of a 20-seed figure is 1.36 times the figure, which puts the tt total at 2.92 mV and the ff_hot total at 3.33 mV.

vref's disturbance is a dip of a few nanoseconds as settle falls. It is back within 0.3 mV after 100 ns and stays within 0.25 mV for the rest of the release. During the release the output stays within 0.9 mV of its recording level with no ringing. The larger switches also double the kick that the hard pull-down gives vref when record rises, and the drawn switches couple about 1 fF more of it. The 3.6 pF on vref in the switches holds it, and the vref bench of the CI run reads 0.27 to 0.50 mV against its 1 mV limit, worst at ss_hot. Opening the switches at once would freeze 8.8 to 11.6 mV three sigma (the .noise estimate of the same probe), so the tracked release gains a factor of four to five. The reference carries 30 to 32 % of the settle-mode noise power at the charge probe, and the estimate keeps it.

## Wake-up

The wake-up bench runs the whole macro with the sequencer in d_cosim. Each figure is the later of the output settling within 5 mV and ready rising, and every run below ends at the ready edge. The first three rows come from `signoff sim signoff/singlespike.toml wakeup --corner CORNER --schematic -j 1` (with `--samples 0` at ss_cold and ff_hot), and the others from `make wake-cases CORNER=ss_cold` and `make wake-cases CORNER=ff_hot`, which always run on the schematics.

| run | tt (us) | ss_cold (us) | ff_hot (us) |
|---|---|---|---|
| 72 settle cycles, worse of two starts | 162.5 | 162.5 | 162.5 |
| 8 mismatch samples, seeds of signoff | 162.5 in every sample | | |
| settle clamp 48 | | 138.5 | 138.5 |
| settle clamp 80 | | 170.5 | 170.5 |
| wake aborted in settling, then a full wake | | 162.5 | 162.5 |
| wake aborted in releasing, then a full wake | | 162.5 | 162.5 |

The model bench (`signoff sim signoff/singlespike.toml model --corner CORNER`) gives a wake-up figure of its own, `t_wake_model_us`. Its release run wakes the reference, pseudo_bias, the OTA, the feedback network, the switches and the buffer from their power-down operating point, with bias_en, settle and record driven through kit buffers at the sequence's edges. Once record has opened the switches, the output's difference from its recording operating point is split into vref's part and the summing nodes' part. The figure is the sequence (163 us with 72 settle cycles) plus the time that the sum of both parts takes to decay into 5 mV, the summing nodes' part through the pseudo-resistors and C2 and vref's part through the slower of its two filters. The run is a noiseless transient, so the frozen noise stays with the release bench. On the extracted core both parts stay within 0.16 mV at all five corners, and every corner reads 163 us.
