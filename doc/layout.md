# Layout

Every block of the channel is drawn, each into its own cell in build/layout by `make layout`: `ota` and `feedback` (the core), `switches`, `buffer`, `reference` and `pseudo_bias`. Every device comes from the PDK's own Magic generators (sky130::DEVICE_draw, driven by layout/devices.tcl), and gdstk places and wires them. layout/draw.py holds the shared helpers (device generation, rows with guard rings, channels of tracks, stubs, spines and port labels), and each cell family has its own short script: layout/core.py, layout/switches.py, layout/buffer.py and layout/bias.py. The core's device sizes are read from the .param lines of circuits/sizes.spice each time, so the core follows `make size` without edits. The other cells hold fixed sizes, the same as in their schematics.

![ota and feedback](core_layout.png)

## Core floorplan

Each transistor is drawn with its own guard ring. nfet rings are tied to vss, and the rings of the pfets to their well net (vdd in the OTA, vwell for the pseudo-resistors). Devices stand in rows with their tops level. Above every row lies a channel of metal3 tracks, one per net, and every terminal rises to its track on a metal2 stub. Nets that leave a channel, and every port, are joined by metal4 spines on the right-hand side, where the port labels are placed.

The OTA's input pair is split into four halves a device (25/6 um each). They are placed ABBA over BAAB, with a full-size dummy at each row end and a row of short dummies above and below, all tied to vss. The cascodes (xm3/xm4, xm7/xm8) and the loads (xm5/xm6) stand side by side as pairs, and the tail is drawn as two 10-finger halves.

In `feedback`, each input side is an array of 10 x 10 um cap_mim_m3_1 units. C1 has 105 units around the C2 unit in the middle, and a ring of dummy units surrounds them. The spare inner places sit on the row that is farthest from the top-plate line. The non-inverting side is upright below the pseudo-resistor row, and the inverting side is its mirror image above it, so both summing nodes are short. The six pseudo-resistors stand side by side between the arrays, the inverting stack mirrored so that both summing-node terminals meet in the middle of the row. A dummy nfet at the row end taps the substrate to vss with its ring. The load capacitor xcl is placed above the inverting side, with the load resistor xrl beside it. xrl joins out to xcl's top plate (net load), and its guard ring is tied to vss.

| wire | layer | route |
|---|---|---|
| C1 bottom plates and dummies | metal3 | one sheet a side, out to its spine |
| top plates (sum_m, sum_p) | metal4 | bridges down each column, one line above the last live row |
| C2 bottom plate (out, vref) | metal4 | a lane in the widened column gap to the right of C2 |
| dummy units | metal4 | top plate shorted to its own bottom-plate strip |

The gaps around each C2 are widened by 1 um (2 um on the lane side), because capm must keep 1.34 um from metal3 of another net.

Both summing nodes, and both OTA inputs, get mirrored neighbours in their channel and among the spines, with two empty pitches on each side. Any capacitance that one summing node has and the other lacks turns common mode into output. vgps runs midway between the two summing nodes, because it settles for milliseconds after a wake (1.35 V to 0.49 V over the first 12 ms at tt), and 3 fF on sum_m alone moved the output by about 1 mV/ms.

## Switches and buffer

![switches and buffer](switches_buffer_layout.png)

`switches` stands on a column of MIM capacitors: two 30 x 30 um units on vref (xcvref1, xcvref2), two more for C_loc (xcloc1, xcloc2) and C_g (9.8 x 9.8 um), with their top plates on vref, vloc and the gate line. Above them lie three rows: the nfets (inverters, vloc sampling, the pull-downs and the join), the settle row, and the pfets (inverters, the high-threshold pull-ups and the join).

The settle row holds xsm, the replica xrep and xsp, in that order and with the same orientation, between two shorted dummies. xsm takes sum_m on its outer strip and out on the inner one, and xsp takes vref on its inner strip and sum_p on the outer one, so the wiring of the two switches is mirrored about the replica. Their gates are joined by a metal1 bar just above the row, and only the replica's gate rises to the channel, from the middle of the row. The gate line runs midway between sum_m and sum_p in every channel and among the spines, and the nets that move at release (settle, settle_b, rep, vloc) have their spines on the far side of all three. The extracted coupling of the gate line is 2.96 fF to sum_m and 2.87 fF to sum_p, and that of settle, settle_b, rep and vloc matches within 0.06 fF.

The join devices xjn and xjp are wired in opposite order, so their sideways gates (bias_en_b, bias_en) pass one beside each summing node.

`buffer` is one row: xms in two 2-finger halves on either side of its diode xmd, and the follower xmf (14/0.5 um) 3 um away in its own ring, tied to out.

The gates of devices shorter than about 0.7 um leave no room for the usual via pads between source and drain. Where the ring leaves room, as for the 0.3 and 0.5 um devices, the source and drain pads are pushed outwards to 0.42 um from the centre and the gate rises straight up in the middle on pads of the least enclosure. The 0.15 um devices take their gate out sideways on metal1. Both ways lengthen the unused lower gate contact, which alone falls short of the least metal1 area.

![pseudo_bias and reference](bias_layout.png)

## Bias cells

`pseudo_bias` (308 x 176 um) stands in rows like the core. Its replica is 72 single pfet_01v8_lvt devices of 0.5/20 um, the same cell as the feedback's pseudo-resistors, upright in six rows of twelve on vwell, with the three levels of the stack interleaved along each row. The 16 code units stand in one row between the four pieces of the 16-finger ndiv diode, placed so that every binary weight has its centroid in the middle, and the 16 units of the precharge replica's sinks stand in the next row in the same pattern. The 32-finger input diode is drawn as pieces of four fingers around its one-finger copy, with the four pieces of the boost at the ends of its outer rows. The 56-finger pmos divider and its 16-finger copy are drawn as pieces of four fingers in three rows, the copy's pieces placed symmetrically among the divider's. The code switches, the hold clamp, the boost and precharge switches and the 50/2 um precharge replica share one row.

`reference` (250 x 243 um) has one row for each group below.

| row | holds |
|---|---|
| start-up | xc_kick, the arm, injector, sense and disarm devices |
| nmos mirror | eight wide units around xn_unit, the two ibuf units either side, then the sink diodes between the two sinks, dummies at the ends |
| pmos mirror | 22 units of 1/4 um on pbias in mirrored pairs (diode, feed, iota, ips), dummies at the ends |
| copies | the five copy units alternating with the five 1/2 um vwell feeds between the two sink feeds, the follower's supply switch and the pmos clamps |
| chains | the copy chain's replica, its lift between the two follower halves, then the vwell chain's replica and lift |
| switches and logic | the trim shorts, the nmos clamps, the nmos half of the latch and precharge gate |
| pmos logic | the pmos half of the latch, the enable and record inverters and the precharge gate |
| filters | both pseudo-resistor filters and precharge switches, each in the well of its own input |

The filter capacitors stand at the top left, each as four 15.8 x 15.8 um units, and the twelve resistors of the three trimmed chains stand side by side to their right. Their metal3 tracks pass over the resistors, which carry no metal3.

xc_kick is placed at the left end of the start-up row and strapped on metal4 to that row's own tracks, so kick has no spine. The first layout gave kick 96 fF of wiring, 46 fF of it to vss, which divided the kick on a supply ramp and stretched the start-up from 13.4 to 31 us at tt. Each channel of the reference puts the switched nets (bias_en, enable_n, precharge_n and the latch) at its foot and the filtered gates at its head, because 4.2 fF from precharge_n to follow_gate moved vref by 2.9 mV when the precharge opened. It is now 0.35 fF.

## Running it

You build the cells and sign them off with the commands below. Run `make layout` again whenever circuits/sizes.spice changes, because every extracted simulation reads build/layout.

```
make layout
signoff run signoff/ota.toml
signoff run signoff/feedback.toml
signoff run signoff/switches.toml
signoff run signoff/buffer.toml
signoff run signoff/reference.toml
signoff run signoff/pseudo_bias.toml
make layout-picture
```

Each configuration is of kind analog and runs DRC in KLayout and Magic, LVS with netgen, a capacitance-only extraction and one row on the extracted cell at tt, ss_cold and ff_hot (the reference's row at tt alone). signoff/singlespike.toml gives all six cells their `layout` key, so every bench of the channel simulates them extracted.

| configuration | row | limit | reason |
|---|---|---|---|
| signoff/ota.toml | open-loop gain at 10 Hz (dB), 100 nA into iota, 2.5 pF load | at least 66 | the gain budget's loop-gain term assumes 66 dB |
| signoff/feedback.toml | C1/C2 seen from the inverting summing node at 1 kHz | 99.7 to 105.9 | 38.5 dB plus the budget's other 1.47 dB of loss needs 99.7, and C1/C2 alone may not exceed 40.5 dB |
| signoff/switches.toml | larger on-resistance of xsm and xsp, settling, both ends near 0.6 V (kOhm) | at most 7.3 | the switch's pole with C1 (21.5 pF extracted) must stay five times above the settle loop's crossover, highest at ff_hot (201 kHz) |
| signoff/buffer.toml | gain from in to out at 1 kHz into the 1 pF ADC capacitor, 100 nA into ibuf (dB) | at least -0.75 | every other term of the gain budget leaves 39.25 dB at its worst corner, so 38.5 dB holds with up to 0.75 dB of buffer loss |
| signoff/reference.toml | iota at code 100 into 0.55 V, tt only (nA) | 96 to 104 | 100 nA by design, within half of the trim's 8 % step |
| signoff/pseudo_bias.toml | replica current at code 15 over code 1000, 20 nA into ips, with the precharge replica fed apart | at least 1.48 | the trim runs at 27 C, where the lowest f_L at the default code was 75.6 Hz, and code 15 must lift it to the 111.8 Hz target |

The planted fault tests/faults/ota_pair_drain_crossed.patch wires two halves of xm1 to n2 and must be caught by LVS. tests/faults/buffer_body_on_vdd.patch ties the follower's body to vdd in both the schematic and the layout, so LVS still passes and the gain rows must catch it. The two faults of the reference (startup_injector_disarmed and reference_mirror_counts_swapped) likewise patch the schematic and layout/bias.py alike and rebuild the layout, because a drawn block is simulated from its layout and a schematic patch alone would only fail LVS.

## Special cases

The bias cells draw their short devices another way, chosen by the block's jog_short_gates flag. The drawing helpers take the gate of such a device out on metal1 to a via 0.45 um beyond the outer strip, give its terminals 0.26 um pads, and widen the unused lower gate contact to the metal1 minimum area.

The generator draws a MIM capacitor of at most 30 um a side, so xcl (33.2 x 33.2 um in the schematic) is drawn as four 16.6 x 16.6 um units with the same area. LVS compares MIM capacitors by area after parallel units are merged, so the single C1 and xcl devices of the schematic match the drawn units.

xrl (1100 um of res_high_po_0p35) is drawn with the generator's own side-by-side segments, 32 of 34.375 um, which stand about as tall as xcl. The script joins them in series with metal1 at alternate ends, and LVS merges the series segments before it compares their length with the schematic. Each segment brings its own contact resistance, so the 32 extracted segments simulate to 1.245 MOhm at tt, 1.8 % above the 1.223 MOhm of the schematic's single device.

Magic adds about 4.6 % between the plates of every unit. C1 and C2 are routed alike, so the extracted ratio stays near 104 against the 105 drawn units, and the rest is the C2 lane and the output wiring next to the top plates.

The filter capacitors (31.6 x 31.6 um in the schematic) are drawn as four units of 15.8 um with the same area, and each resistor of the reference is drawn as an even number of series segments between 35 and 60 um long. LVS merges both back into the schematic's single devices. Each segment adds its own contact resistance, so the extracted iota is 99.5 nA at tt against 101.1 nA on the schematic. The schematic's multi-finger devices are drawn as pieces or single fingers, which LVS merges as well.

The extracted netlist numbers its devices afresh, so a bench cannot probe a device inside a drawn cell by its schematic name. Inner nets keep their names (xsw.gate, xref.kick and xref.vcopy, for example). The noise bench and the model therefore read the OTA at its pins, from a copy of the OTA held at the real one's pin voltages (supply current, gm with the output shorted, and input capacitance with the other input held). The release estimate finds xsm and xsp in the netlist by their wiring (the nfet_01v8_lvt from the gate line to sum_m or sum_p), and takes the settle_switch subcircuit for its sense copies from the schematic when the extracted switches no longer define it. The saturation margins leave out the extracted devices of the reference and pseudo_bias that are 1 um long or shorter, which are its switches, clamps and logic, and `ac.sp` lists each device's length for that.

The drawn gate line carries about 30 fF of wiring to nets other than vloc (17 fF of it to vss), against the few fF of the three gates that the schematic assumed. The replica's discharge of that wiring stays on vloc. With the first C_loc of 0.97 pF, vloc rose 40 mV above vref during the release (7 mV on the schematic), the replica's current fell about fourfold, and R C2 reached only 0.22 to 0.26 times the time since release at tt. C_loc is now 3.6 pF, which holds the rise near 11 mV, and R C2 follows 0.61 to 0.63 times the time since release at tt and 0.72 to 0.77 at ss_cold (0.87 to 1.02 on the schematic). The release noise estimate stays within 2.27 mV three sigma at both corners.

When record rises, the hard pull-down takes the settle gate line from about 0.95 V to vss. The drawn switches couple a few fF of that step onto vref (1.1 fF of wiring, besides the devices' own overlap), and vref alone has about 0.7 pF. With the switches extracted and no capacitor on vref, the vref bench read 4.6 mV at tt against its 1 mV limit. The two 30 x 30 um units on vref (3.6 pF) bring it under half of the limit.


The extracted pseudo_bias has every finger as a device of its own, and ngspice's default gmin of 1 pS across each junction then leaks tens of picoamperes against the 11 pA code step. With the default gmin, f_L at the default code fell from 121 Hz on the schematic to 79 Hz extracted at tt. signoff/singlespike.toml and the pseudo_bias bench therefore set gmin to 1e-15, which gives 111.8 Hz on the schematic and 110.2 Hz extracted.
