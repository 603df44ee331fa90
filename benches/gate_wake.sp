* pseudo-resistor gate line after a wake

.include fixture.spice

* Select the run
.param recording=0

* Lower gmin, because ngspice puts 1 pS across every junction, against picoampere code units
.option gmin=1e-15

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* Wake at 10 us with the sequencer's timing at 1 MHz and 72 settle cycles
vbias_en bias_en_in 0 pwl(0 {recording*vdd} 10u {recording*vdd} 10.005u {vdd})
vsettle settle_in 0 pwl(0 0 34u 0 34.005u {(1-recording)*vdd} 106u {(1-recording)*vdd} 106.005u 0)
vrecord record_in 0 pwl(0 {recording*vdd} 170u {recording*vdd} 170.005u {vdd})

* quiet tissue, code 100 and 1000
vi2 i2 0 {vdd}
vi1 i1 0 0
vi0 i0 0 0
vf3 f3 0 {vdd}
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
xfix vdd 0 vdrv 0 0 out bias_en_in settle_in record_in i2 i1 i0 f3 f2 f1 f0 fixture

.control
set num_threads=1
save xfix.xdut.vgps

* Take the recording operating point
alterparam recording=1
reset
op
let gate_v = v(xfix.xdut.vgps)
set gate_op = "$&gate_v"
echo "recording operating point: vgps $gate_op V"

* Wake from the power-down operating point
alterparam recording=0
reset
tran 1u 2.17m 0 10u
meas tran gate_ready find v(xfix.xdut.vgps) at=170u
meas tran gate_late find v(xfix.xdut.vgps) at=2.17m
let vgps_ready_mv = (gate_ready - $gate_op)/1m
let vgps_error_mv = abs(gate_late - $gate_op)/1m
print vgps_ready_mv vgps_error_mv
.endc

.end
