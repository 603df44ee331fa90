* pseudo-resistor gate bias

.subckt pseudo_bias vdd vss settle hold ips fl_trim3 fl_trim2 fl_trim1 fl_trim0 vref vfeed vwell vgps

* input diode, 32 units
xmd ips ips vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=32 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 nA over 32 fingers, 0.62 nA a finger

* divide by 56 through a pmos diode
* The replica needs about 10 pA a code step, far below what a single mirror ratio
* reaches, so one unit is folded into a 56-finger diode and copied back down. The
* divider and the code units are 2 um long, because their nodes must settle from
* power-down within the starting state at picoamperes a finger.
xmn1 pdiv ips vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one finger of xmd, 0.62 nA
xmpd pdiv pdiv vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=56 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 56 fingers, 11 pA a finger; the default code then sits near 113 Hz at tt, leaving trim range both ways
xmp1 ndiv pdiv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 fingers of xmpd, 176 pA
xmnd ndiv ndiv vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 code units as the diode, so ndiv carries as much gate as it drives

* boost the divider while held
* Sixteen short fingers off the input diode pull about 80 nA from pdiv during the hold,
* so pdiv and ndiv slew from power-down within the few microseconds between the
* reference's start and the end of the hold, and overshoot to the conductive side, from
* which both diodes pull back within a few hundred microseconds.
xmnb boost ips vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about eight times a finger of xmd each
xmsb pdiv hold boost vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, its leakage is picoamperes against pdiv's 0.62 nA

* code-weighted sinks, one unit always on
* At 11 pA the kit's model gives a finger of a many-finger device up to 20 % more current
* than a single finger, so this netlist reads f_L up to 30 % low at ss. The drawn cell
* has every finger as a device of its own, and its extraction is what the benches run.
xmu0 vgps ndiv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ base unit, so code 0 still biases the gate
xmb0 d0 ndiv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit
xmb1 d1 ndiv vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units
xmb2 d2 ndiv vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units
xmb3 d3 ndiv vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units

* code switches
xms0 vgps fl_trim0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so an open switch leaks far below a 10 pA unit at ff_hot
xms1 vgps fl_trim1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xms0
xms2 vgps fl_trim2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xms0
xms3 vgps fl_trim3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xms0

* replica of the pseudo-resistor stack
* 24 copies of the feedback network's 0.5/20 stack, each finger its own copy, with the
* wells on vwell as there. Matched geometry and a saturated diode hold f_L within about
* 10 % over process and temperature, where a short wide replica spreads it threefold.
xmr1 vgps vgps mr1 vwell sky130_fd_pr__pfet_01v8_lvt w=12 l=20 nf=24 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 fingers of the pseudo-resistor's 0.5/20 unit
xmr2 mr1 vgps mr2 vwell sky130_fd_pr__pfet_01v8_lvt w=12 l=20 nf=24 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ middle of the stack
xmr3 mr2 vgps vref vwell sky130_fd_pr__pfet_01v8_lvt w=12 l=20 nf=24 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source end on vref

* hold the gate line low until settle
* vwell's rise at wake would lift the replica through its gate-to-well capacitance to
* the slow side, where only the picoampere code current pulls it back. Held at vss, the
* gate line starts from the conductive side, and the pseudo-resistors are off in power-down
* with their wells and sources at vss too.
xmhold vgps hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long like the code switches, because it sits open on vgps while recording

* precharge replica
* A short replica at about 80 times the code current lands the gate line 15 to 45 mV
* below its operating point during settling, and the accurate replica pulls up from
* there to within 2 mV in about 2 ms at the trimmed codes. Its sinks run from the input
* diode's gate and stay on while recording, so that vref carries the same load before
* and after the switch opens, and the open switch sees only millivolts.
xmfr vfast vfast vfeed vwell sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2 um, because a 1 um replica spread its landing over 25 mV of process; lands below the replica at every corner and code, on the conductive side
xmfu0 vfast ips vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 nA a unit, weighted as the code units
xmfb0 f0 ips vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit
xmfb1 f1 ips vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=2 ad=0.24 as=0.24 pd=2.42 ps=2.42 $ two units
xmfb2 f2 ips vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=8 nf=4 ad=0.49 as=0.49 pd=4.42 ps=4.42 $ four units
xmfb3 f3 ips vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=8 nf=8 ad=0.97 as=0.97 pd=8.42 ps=8.42 $ eight units
xmfs0 vfast fl_trim0 f0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nanoamperes, so leakage does not matter here
xmfs1 vfast fl_trim1 f1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmfs0
xmfs2 vfast fl_trim2 f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmfs0
xmfs3 vfast fl_trim3 f3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmfs0
xmpre vgps settle vfast vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, so its charge moves vgps by well under a millivolt

.ends pseudo_bias
