* pseudo-resistor gate bias

.subckt pseudo_bias vdd vss bias_en ips fl_trim3 fl_trim2 fl_trim1 fl_trim0 vref vwell vgps

* input diode, 32 units
xmd ips ips vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=32 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 nA over 32 fingers, 0.62 nA a finger

* divide by 64 through a pmos diode
* The replica needs about 10 pA a code step, far below what a single mirror ratio
* reaches, so one unit is folded into a 56-finger diode and copied back down.
xmn1 pdiv ips vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one finger of xmd, 0.62 nA
xmpd pdiv pdiv vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=16 nf=56 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 56 fingers, 11 pA a finger; the default code then sits near 130 Hz, leaving trim range both ways
xmp1 ndiv pdiv vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one finger of xmpd
xmnd ndiv ndiv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ code unit diode, 11 pA

* code-weighted sinks, one unit always on
xmu0 vrep ndiv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ base unit, so code 0 still biases the gate
xmb0 d0 ndiv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit
xmb1 d1 ndiv vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units
xmb2 d2 ndiv vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units
xmb3 d3 ndiv vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units

* code switches
xms0 vrep fl_trim0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so an open switch leaks far below a 10 pA unit at ff_hot
xms1 vrep fl_trim1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xms0
xms2 vrep fl_trim2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xms0
xms3 vrep fl_trim3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xms0

* replica of the pseudo-resistor stack
* 24 copies of the feedback network's 0.5/20 stack, each finger its own copy, with the
* wells on vwell as there. Matched geometry and a saturated diode hold f_L within about
* 10 % over process and temperature, where a short wide replica spreads it threefold.
xmr1 vrep vrep mr1 vwell sky130_fd_pr__pfet_01v8_lvt w=12 l=20 nf=24 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 fingers of the pseudo-resistor's 0.5/20 unit
xmr2 mr1 vrep mr2 vwell sky130_fd_pr__pfet_01v8_lvt w=12 l=20 nf=24 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ middle of the stack
xmr3 mr2 vrep vref vwell sky130_fd_pr__pfet_01v8_lvt w=12 l=20 nf=24 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source end on vref

* gate line, pulled off in power-down
* The pass switch opens before the pull-up wins, so the replica's drain is never held
* at vdd while vref and vwell are clamped low.
xmpass vrep bias_en vgps vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries no DC current, minimum size
xmoff vgps bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the gates off in power-down

.ends pseudo_bias
