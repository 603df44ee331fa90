* vref settling through a wake-up

.include fixture.spice

.param fl_b3=1 fl_b2=0 fl_b1=0 fl_b0=0
.param recording=1 settle_fall=72u

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* wake at 1 us: starting 24 us, settling until settle_fall, releasing 64 us, recording
ven en 0 pwl(0 {recording*vdd} 1u {recording*vdd} 1.005u {vdd})
vset set 0 pwl(0 0 25u 0 25.005u {vdd} {settle_fall + 1u} {vdd} {settle_fall + 1.005u} 0)
vrec rec 0 pwl(0 {recording*vdd} {settle_fall + 65u} {recording*vdd} {settle_fall + 65.005u} {vdd})
vi2 i2 0 {vdd}
vi1 i1 0 0
vi0 i0 0 0
vf3 f3 0 {fl_b3*vdd}
vf2 f2 0 {fl_b2*vdd}
vf1 f1 0 {fl_b1*vdd}
vf0 f0 0 {fl_b0*vdd}

xfix vdd 0 vdrv 0 0 out en set rec i2 i1 i0 f3 f2 f1 f0 fixture

.option method=gear

.control
set num_threads=1
save xfix.xdut.vref xfix.xdut.vwell xfix.xdut.xref.follow_gate xfix.xdut.xref.sink_gate

* Take vref's final value from the recording operating point
op
let vref_final = v(xfix.xdut.vref)
set vref_final = "$&vref_final"
echo "vref recording operating point: $vref_final V"

* Wake from a long power-down with the settle clamp of 48 cycles
alterparam recording=0
alterparam settle_fall=72u
reset
tran 50n 143u 0 200n
let error_mv = 1e3 * abs(v(xfix.xdut.vref) - $vref_final)
meas tran release_48_mv find error_mv at=73u
meas tran end_48_mv max error_mv from=137u to=143u
set end_48 = "$&end_48_mv"

* Wake again with the 72 cycles of the benches
alterparam settle_fall=96u
reset
tran 50n 167u 0 200n
let error_mv = 1e3 * abs(v(xfix.xdut.vref) - $vref_final)
meas tran release_72_mv find error_mv at=97u
meas tran end_72_mv max error_mv from=161u to=167u

* Report the worse of the two release ends
let vref_error_mv = end_72_mv
if $end_48 gt end_72_mv
  let vref_error_mv = $end_48
end
print vref_error_mv
.endc
