* singlespike loop gain

.include ../circuits/singlespike.spice
.include electrode.spice

.param fl_b3=1 fl_b2=0 fl_b1=0 fl_b0=0 settle_on=0

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* electrodes
xep 0 in_p electrode voffset=30m
xen 0 in_n electrode voffset=-20m

* static pins through kit buffers
ven en 0 {vdd}
vset set 0 {settle_on*vdd}
vrec rec 0 {(1-settle_on)*vdd}
vi2 i2 0 {vdd}
vi1 i1 0 0
vi0 i0 0 0
vf3 f3 0 {fl_b3*vdd}
vf2 f2 0 {fl_b2*vdd}
vf1 f1 0 {fl_b1*vdd}
vf0 f0 0 {fl_b0*vdd}
xbe en 0 0 vdrv vdrv bias_en sky130_fd_sc_hd__buf_2
xbs set 0 0 vdrv vdrv settle sky130_fd_sc_hd__buf_2
xbr rec 0 0 vdrv vdrv record sky130_fd_sc_hd__buf_2
xbi2 i2 0 0 vdrv vdrv ib_trim2 sky130_fd_sc_hd__buf_2
xbi1 i1 0 0 vdrv vdrv ib_trim1 sky130_fd_sc_hd__buf_2
xbi0 i0 0 0 vdrv vdrv ib_trim0 sky130_fd_sc_hd__buf_2
xbf3 f3 0 0 vdrv vdrv fl_trim3 sky130_fd_sc_hd__buf_2
xbf2 f2 0 0 vdrv vdrv fl_trim2 sky130_fd_sc_hd__buf_2
xbf1 f1 0 0 vdrv vdrv fl_trim1 sky130_fd_sc_hd__buf_2
xbf0 f0 0 0 vdrv vdrv fl_trim0 sky130_fd_sc_hd__buf_2

* macro opened at the ota output
xref vdd 0 bias_en settle record ib_trim2 ib_trim1 ib_trim0 iota ibuf ips vref vwell reference
xps vdd 0 bias_en ips fl_trim3 fl_trim2 fl_trim1 fl_trim0 vref vwell vgps pseudo_bias
xota vdd 0 sum_p sum_m amp_o iota ota
vinj amp amp_o dc 0 ac 0
iinj 0 amp dc 0 ac 0
xfb 0 in_p in_n sum_m sum_p amp vref vgps vwell feedback
xsw vdd 0 sum_m sum_p amp vref settle record bias_en switches
xbuf vdd 0 amp out ibuf buffer
xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1
save amp amp_o vinj#branch

* recording, voltage then current injection
op
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 1 100meg
let tv = -v(amp_o)/v(amp)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 100meg
let ti = i(vinj)/(1-i(vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac f_cross when t_db=0
meas ac phase_cross find t_deg when t_db=0
meas ac loop_1k_db find t_db at=1k
let pm_deg = 180 + phase_cross
print pm_deg

* settle switches closed
alterparam settle_on=1
reset
op
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 1 100meg
let tv = -v(amp_o)/v(amp)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 100meg
let ti = i(vinj)/(1-i(vinj))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac f_cross_settle when t_db=0
meas ac phase_cross_settle find t_deg when t_db=0
meas ac a_ol_db find t_db at=10
let pm_settle_deg = 180 + phase_cross_settle
print pm_settle_deg
.endc
