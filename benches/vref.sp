* vref settling through a wake-up

.include fixture.spice

.param fl_b3=1 fl_b2=0 fl_b1=0 fl_b0=0
.param start_on=1 t_wake=1u t_fall=73u

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* recording or powered down until 1 us, then a wake at t_wake: starting 24 us, settling
* until t_fall, releasing 64 us, recording
ven en 0 pwl(0 {start_on*vdd} 1u {start_on*vdd} 1.005u 0 {t_wake} 0 {t_wake + 5n} {vdd})
vset set 0 pwl(0 0 {t_wake + 24u} 0 {t_wake + 24.005u} {vdd} {t_fall} {vdd} {t_fall + 5n} 0)
vrec rec 0 pwl(0 {start_on*vdd} 1u {start_on*vdd} 1.005u 0 {t_fall + 64u} 0 {t_fall + 64.005u} {vdd})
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
save xfix.xdut.vref

* Take vref's final value from the recording operating point
op
let vref_final = v(xfix.xdut.vref)
set vref_final = "$&vref_final"
echo "vref recording operating point: $vref_final V"

* Wake from a long power-down with the settle clamp of 48 cycles
alterparam start_on=0
alterparam t_wake=1u
alterparam t_fall=73u
reset
tran 50n 143u 0 200n
let error_mv = 1e3 * abs(v(xfix.xdut.vref) - $vref_final)
meas tran release_48_mv find error_mv at=73u
meas tran end_48_mv max error_mv from=137u to=143u
set end_48 = "$&end_48_mv"

* Wake again with the 72 cycles of the benches
alterparam t_fall=97u
reset
tran 50n 167u 0 200n
let error_mv = 1e3 * abs(v(xfix.xdut.vref) - $vref_final)
meas tran release_72_mv find error_mv at=97u
meas tran end_72_mv max error_mv from=161u to=167u
set end_72 = "$&end_72_mv"

* Record, power down for 100 us and wake with 48 cycles
alterparam start_on=1
alterparam t_wake=101u
alterparam t_fall=173u
reset
tran 50n 243u 0 200n
let error_mv = 1e3 * abs(v(xfix.xdut.vref) - $vref_final)
meas tran release_resume_mv find error_mv at=173u
meas tran end_resume_mv max error_mv from=237u to=243u

* Report the worst release end
let vref_error_mv = end_resume_mv
if $end_48 gt vref_error_mv
  let vref_error_mv = $end_48
end
if $end_72 gt vref_error_mv
  let vref_error_mv = $end_72
end
print vref_error_mv
.endc
