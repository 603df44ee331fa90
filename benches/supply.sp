* singlespike supply current

.include fixture.spice

.param fl_b3=1 fl_b2=0 fl_b1=0 fl_b0=0

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* recording, then power-down from 100 us
ven en 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
vset set 0 0
vi2 i2 0 {vdd}
vi1 i1 0 0
vi0 i0 0 0
vf3 f3 0 {fl_b3*vdd}
vf2 f2 0 {fl_b2*vdd}
vf1 f1 0 {fl_b1*vdd}
vf0 f0 0 {fl_b0*vdd}

xfix vdd 0 vdrv 0 0 out en set i2 i1 i0 f3 f2 f1 f0 fixture

.control
set num_threads=1
save vdd vdd#branch out
tran 0.2u 300u
meas tran i_active avg i(vdd) from=50u to=100u
meas tran i_pd avg i(vdd) from=200u to=300u
meas tran v_supply avg v(vdd) from=50u to=100u
let p_active_uw = -i_active*v_supply*1e6
let i_pd_na = -i_pd*1e9
print p_active_uw i_pd_na
.endc
