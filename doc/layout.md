# Core layout

The drawn core is two cells, `ota` and `feedback`, written to build/layout/ota.gds and build/layout/feedback.gds by `make layout`. Every device comes from the PDK's own Magic generators (sky130::DEVICE_draw, driven by layout/devices.tcl), and layout/core.py places and wires them with gdstk. The device sizes are read from the .param lines of circuits/sizes.spice each time, so the layout follows `make size` without edits.

![ota and feedback](core_layout.png)

## Floorplan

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

## Running it

You build both cells and sign them off with the commands below. Run `make layout` again whenever circuits/sizes.spice changes, because every extracted simulation reads build/layout.

```
make layout
signoff run signoff/ota.toml
signoff run signoff/feedback.toml
make layout-picture
```

Each configuration is of kind analog and runs DRC in KLayout and Magic, LVS with netgen, a capacitance-only extraction and one row on the extracted cell. signoff/singlespike.toml gives both cells their `layout` key, so every bench of the channel simulates them extracted.

| configuration | row | limit | reason |
|---|---|---|---|
| signoff/ota.toml | open-loop gain at 10 Hz (dB), 100 nA into iota, 2.5 pF load | at least 66 | the gain budget's loop-gain term assumes 66 dB |
| signoff/feedback.toml | C1/C2 seen from the inverting summing node at 1 kHz | 99.7 to 105.9 | 38.5 dB plus the budget's other 1.47 dB of loss needs 99.7, and C1/C2 alone may not exceed 40.5 dB |

The planted fault tests/faults/ota_pair_drain_crossed.patch wires two halves of xm1 to n2 and must be caught by LVS.

## Special cases

The generator draws a MIM capacitor of at most 30 um a side, so xcl (35 x 35 um in the schematic) is drawn as four 17.5 x 17.5 um units with the same area. LVS compares MIM capacitors by area after parallel units are merged, so the single C1 and xcl devices of the schematic match the drawn units.

xrl (1100 um of res_high_po_0p35) is drawn with the generator's own side-by-side segments, 32 of 34.375 um, which stand about as tall as xcl. The script joins them in series with metal1 at alternate ends, and LVS merges the series segments before it compares their length with the schematic. Each segment brings its own contact resistance, so the 32 extracted segments simulate to 1.245 MOhm at tt, 1.8 % above the 1.223 MOhm of the schematic's single device.

Magic adds about 4.6 % between the plates of every unit. C1 and C2 are routed alike, so the extracted ratio stays near 104 against the 105 drawn units, and the rest is the C2 lane and the output wiring next to the top plates.

The extracted netlist numbers its devices afresh, so a bench cannot probe a device inside `ota` or `feedback` by its schematic name. The noise bench and the model therefore read the OTA at its pins, from a copy of the OTA held at the real one's pin voltages (supply current, gm with the output shorted, and input capacitance with the other input held).
