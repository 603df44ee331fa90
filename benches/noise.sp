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

* copy of the OTA held at the real one's pin voltages, for its current
* The drawn OTA's devices carry the extractor's names, so its branches are not probed by name.
xotc votc otc otc_p otc_n otc_out otc_iota ota
votc votc 0 {vdd}
votc_vss otc 0 0
eotc_p otc_p 0 value={v(xfix.xdut.xch.sum_p)}
eotc_n otc_n 0 value={v(xfix.xdut.xch.sum_m)}
eotc_out otc_out 0 value={v(xfix.xdut.xch.amp)}
eotc_iota otc_iota 0 value={v(xfix.xdut.iota)}

* copy of the buffer held at the real one's pin voltages, for its current
* Its mirror diode and the follower's current source draw from vbfc, as the real ones draw from vdd.
xbfc vbfc 0 bfc_in bfc_out bfc_ibuf buffer
vbfc vbfc 0 {vdd}
ebfc_in bfc_in 0 value={v(xfix.xdut.xch.amp)}
ebfc_out bfc_out 0 value={v(out)}
ebfc_ibuf bfc_ibuf 0 value={v(xfix.xdut.ibuf)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OTA supply current, from the copy's ground, and the buffer's from the copy's supply
op
let i_ota = i(votc_vss)
let i_buf = -i(vbfc)
print i_ota i_buf
echo "$&i_ota" > i_ota.txt
echo "$&i_buf" > i_buf.txt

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

* noise of every device in band, for the loads' share
* The drawn OTA's devices carry the extractor's names, so the parts are picked by model.
noise v(out) vsig dec 20 100 7k 1
print all > noise_parts.txt

* gm of every device, for the noise steering
set altshow
show m : id gm l > steering.txt

* vref noise, which reaches the output at a gain of one
noise v(xfix.xdut.vref) vsig dec 20 10 100k
setplot noise7
wrdata vref_noise.txt onoise_spectrum

* noise density of every device, for the datasheet's breakdown
noise v(out) vsig dec 10 10 100k 1
setplot previous
wrdata noise_density_parts.txt all

.endc
