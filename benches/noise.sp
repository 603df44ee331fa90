* singlespike input-referred noise

.include fixture.spice

.param fl_b3=1 fl_b2=0 fl_b1=0 fl_b0=0

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* electrode signal and static pins
vsig tis_p 0 dc 0 ac 1
ven en 0 {vdd}
vset set 0 0
vrec rec 0 {vdd}
vi2 i2 0 {vdd}
vi1 i1 0 0
vi0 i0 0 0
vf3 f3 0 {fl_b3*vdd}
vf2 f2 0 {fl_b2*vdd}
vf1 f1 0 {fl_b1*vdd}
vf0 f0 0 {fl_b0*vdd}

xfix vdd 0 vdrv tis_p 0 out en set rec i2 i1 i0 f3 f2 f1 f0 fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OTA supply current, from its branches to ground
op
let i_ota = @m.xfix.xdut.xch.xota.xm9.msky130_fd_pr__nfet_01v8[id] + @m.xfix.xdut.xch.xota.xm10.msky130_fd_pr__nfet_01v8[id] + @m.xfix.xdut.xch.xota.xm11.msky130_fd_pr__nfet_01v8[id] + @m.xfix.xdut.xch.xota.xm15.msky130_fd_pr__nfet_01v8[id]
print i_ota
echo "$&i_ota" > i_ota.txt

* noise with the electrodes' resistors
noise v(out) vsig dec 20 10 100k
setplot noise1
wrdata noise.txt inoise_spectrum

* noise of the amplifier alone
alterparam electrode_noise=0
reset
noise v(out) vsig dec 20 10 100k
setplot noise3
wrdata noise_amp.txt inoise_spectrum
.endc
