* pseudo-resistor bias against code

* Lower gmin, because ngspice puts 1 pS across every junction, and the 72 extracted
* replica fingers would then leak tens of picoamperes against an 11 pA code step.
.option gmin=1e-15

* supplies and bias, as the reference gives them
vdd vdd 0 {vdd}
vsettle settle 0 0
vhold hold 0 0
iips vdd ips dc 20n
vref vref 0 dc 0.6

* Feed the precharge replica from its own source, so i(vref) is the replica's alone
vfeed vfeed 0 dc 0.6
vwell vwell 0 dc 1.07

* code bits, 1000 to start
.param b3=1 b2=0 b1=0 b0=0
vb3 fl_trim3 0 {b3*vdd}
vb2 fl_trim2 0 {b2*vdd}
vb1 fl_trim1 0 {b1*vdd}
vb0 fl_trim0 0 {b0*vdd}
xdut vdd 0 settle hold ips fl_trim3 fl_trim2 fl_trim1 fl_trim0 vref vfeed vwell vgps pseudo_bias

.control
set num_threads=1

* default code
op
let i8_pa = -i(vref)/1p
let vgs8_v = v(vref) - v(vgps)
set i8 = "$&i8_pa"
set vgs8 = "$&vgs8_v"

* code 0
alterparam b3=0
reset
op
let i0_pa = -i(vref)/1p
set i0 = "$&i0_pa"

* code 15
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
let i15_pa = -i(vref)/1p
let i0_pa = $i0
let i8_pa = $i8
let vgs8_v = $vgs8
let ratio = i15_pa/i0_pa
let reach = i15_pa/i8_pa
print i0_pa i8_pa i15_pa vgs8_v
print ratio reach
.endc

.end
