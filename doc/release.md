# Settle switch release

The two settle switches share one gate line. While settle is asserted the line is held at vdd, and the switches (xsm across C2 on the inverting side, xsp from the non-inverting summing node to vref) settle both summing nodes in a few microseconds. When settle falls, the line is not pulled down at once. It discharges through xrep, a diode-connected copy of the switch with the same body, so its current falls as about n U_T C_g / t and the switch resistance rises as t / (n C_g). With C_g near 1.6 C2 the product R(t) C2 stays near the time since the release began, and the summing nodes follow the loop while their noise is averaged instead of sampled. When record rises the line is pulled hard to vss, and it is pulled to vss from bias_en alone whenever the channel is powered down, so an aborted wake never leaves the switches half closed.

## Gate line

| device | role |
|---|---|
| xup1, xup2 | pull the line to vdd while settle and bias_en are both high |
| xcg | C_g, 308 fF of MIM between the line and vloc |
| xrep, xrsw | the replica and its connection, closed only while settle is low |
| xcloc, xsample | vloc, the local copy of vref, sampled while settle is high |
| xdn_off | pulls the line to vss while bias_en is low |
| xdn_rec, xdn_set | pull the line to vss while record is high and settle is low |

The replica carries tens of microamperes in the first 100 ns of a release. That current never reaches vref, because the replica's source sits on vloc and C_g's bottom plate is on vloc too, so the discharge circulates through C_g. Only the gates' own charge lands on vloc (0.97 pF), which moves it by about 4 mV. xsample opens on settle itself, one inverter delay before xrsw closes on settle_b, so the two never conduct together.

Note that the pull-up and pull-down devices are long or high-threshold on purpose. With minimum-length devices about 1 nA leaked into the line at ff_hot, more than the replica carries after 10 us, and the line stopped falling.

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

The release bench (`python3 -m singlespike.release`, run by signoff as the command bench `release`) prints `release_noise_3sigma_mv`, which is an estimate. You can run it at one corner with `signoff sim signoff/singlespike.toml release --corner ss_cold`, or outside signoff with `python3 -m singlespike.release --corner ss_cold`. It takes about two CPU minutes a corner.

The bench first runs settle-mode .noise at the summing-node charge probe and prints the share of each device group. It then lumps every significant contributor at one injection point, sized from that .noise run at the same corner:

- the reference and pseudo_bias as a noise current into vref, so a filtered vref is followed without any change here,
- the whole OTA as a noise voltage in series with its non-inverting input,
- each settle switch as a noise current of 4kT g(t) across it, where g(t) comes from a copy of the switch at the gate line's voltage, scaled to the switch's own .noise density in settle mode.

The seeded records are numpy's, shaped in frequency from these densities between 100 Hz and 2 MHz, so the decks set no ngspice seed and a mismatch sample keeps signoff's own draw. Every deck holds the same devices in the same order. The bench prints the ratio of each record's rms to its density (it fails beyond 10 %). Each of the 20 seeds runs a transient from the settle-mode operating point: 20 us of settling, the 64 us release, then record. The error is the output's mean difference from the noiseless run over the last microsecond, with the sources still running, and the figure is three times its rms. Slow noise frozen on the summing nodes is cancelled by the same noise carrying on, so the output is compared rather than the frozen charge. The figure also holds the ordinary recording noise at the output over that microsecond, which makes it somewhat pessimistic.

The noiseless run also prints the release checks: the switch resistance at the end of the release, R C2 / t from 1 us to 64 us, the output step and peak against the recording operating point, and vref's largest disturbance.

## Loop bench

The loop bench also holds the gate line at fixed voltages through a 1 Ohm tie from a bench source to the switches' own gate line, stepping it 10 mV down from vdd until the switch passes 1 GOhm. Every point from 10 kOhm up is counted, and `pm_release_deg` is the worst phase margin. A 1.1 MOhm poly resistor in series with the 2.45 pF load puts a zero near 60 kHz, which holds that margin above 45 degrees where it fell to 34 degrees near 6 MOhm without it. It lowers f_H at tt from 12.9 to 11.0 kHz.

## Results

Schematic, from `signoff sim signoff/singlespike.toml release --corner CORNER` and `... loop --corner CORNER`.

| corner | R at 64 us (MOhm) | R C2 / t | output step (mV) | vref disturbance (mV) | release noise, 3 sigma (mV) | release phase margin (deg) |
|---|---|---|---|---|---|---|
| tt | 265 | 0.85 to 1.00 | -0.09 | 1.57 | 2.31 | 60.8 |
| ss_cold | 347 | 1.27 to 1.41 | -0.23 | 1.19 | 2.70 | 62.5 |
| ss_hot | 264 | 0.94 to 1.05 | -0.11 | 1.36 | 2.52 | 63.9 |
| ff_cold | 256 | 0.69 to 0.76 | +0.02 | 1.92 | 2.29 | 57.7 |
| ff_hot | 212 | 0.58 to 0.65 | +0.03 | 2.14 | 2.59 | 58.9 |

vref's disturbance is a dip of a few nanoseconds as settle falls, and it is back within 0.1 mV after 100 ns. During the release the output stays within 0.7 mV of its recording level with no ringing. Opening the switches at once would freeze 11.5 to 15.5 mV three sigma (the .noise estimate of the same probe), so the tracked release gains a factor of about five.
