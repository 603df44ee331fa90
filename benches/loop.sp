* singlespike loop gain

.include ../circuits/singlespike.spice
.include electrode.spice

.param fl_b3=1 fl_b2=0 fl_b1=0 fl_b0=0 settle_on=0 record_on=1 hold_on=0

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* electrodes
xep 0 in_p electrode voffset=30m
xen 0 in_n electrode voffset=-20m

* static pins through kit buffers
ven en 0 {vdd}
vset set 0 {settle_on*vdd}
vrec rec 0 {record_on*vdd}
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
xref vdd 0 bias_en settle record ib_trim2 ib_trim1 ib_trim0 iota ibuf ips vref vwell hold reference
xps vdd 0 settle hold ips fl_trim3 fl_trim2 fl_trim1 fl_trim0 vref vref vwell vgps pseudo_bias
xota vdd 0 sum_p sum_m amp_o iota ota
vinj amp amp_o dc 0 ac 0
iinj 0 amp dc 0 ac 0
xfb 0 in_p in_n sum_m sum_p amp vref vgps vwell feedback
xsw vdd 0 sum_m sum_p amp vref settle record bias_en switches
xbuf vdd 0 amp out ibuf buffer
xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* Start the reference's latch set, as in the releasing state, which the release sweep's
* operating points with settle and record low cannot tell from the starting state
.nodeset v(hold)=0

* settle gate line held for the release sweep
* The 1 Ohm tie overrides the replica on the switches' own gate line, and is open
* outside the sweep.
vgate_hold gate_hold 0 0
rhold gate_hold xsw.gate {hold_on ? 1 : 1e15}

* copy of the settle switch at the gate voltage, for its resistance
* The copy at zero drain-source voltage takes out the junction leakage.
bsg sense_g 0 v=v(xsw.gate)
bsd sense_d 0 v=v(vref)+1m
bss sense_s 0 v=v(vref)
vsense sense_d sense_dm 0
xsense sense_dm sense_g sense_s 0 settle_switch
vzero sense_s sense_zm 0
xzero sense_zm sense_g sense_s 0 settle_switch

.control
set num_threads=1
save amp amp_o vinj#branch vdd vsense#branch vzero#branch

* recording, voltage then current injection
op
let vdd_v = v(vdd)
set supply = "$&vdd_v"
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
alterparam record_on=0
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

* release sweep: gate held from vdd down in 10 mV steps until the switch passes 1 GOhm
* Every point from 10 kOhm up counts, so the whole range is covered at every corner.
alterparam settle_on=0
alterparam record_on=0
alterparam hold_on=1
reset
set gate_v = $supply
set worst = 180
set r_low = 1e30
set r_high = 0
set r_start = 0
set points = 0
set sweeping = 1
while $sweeping
  alter vgate_hold dc = $gate_v
  op
  let r_now = 1m/(i(vsense) - i(vzero))
  set r_switch = "$&r_now"
  if $r_start eq 0
    set r_start = $r_switch
  end
  set pm_held = "not counted"
  if $r_switch ge 1e4
    alter vinj acmag=1
    alter iinj acmag=0
    ac dec 20 1 100meg
    let tv = -v(amp_o)/v(amp)
    set tv_plot = "$curplot"
    alter vinj acmag=0
    alter iinj acmag=1
    ac dec 20 1 100meg
    let ti = i(vinj)/(1-i(vinj))
    let t = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
    let t_db = db(t)
    let t_deg = 180/pi*cph(t)
    meas ac phase_held find t_deg when t_db=0 fall=last
    let pm_now = 180 + phase_held
    set pm_held = "$&pm_now deg"
    alter iinj acmag=0
    let count = $points + 1
    set points = "$&count"
    if pm_now lt $worst
      set worst = "$&pm_now"
    end
    if $r_switch lt $r_low
      set r_low = $r_switch
    end
    if $r_switch gt $r_high
      set r_high = $r_switch
    end
  end
  echo "release sweep: gate $gate_v V, switch $r_switch Ohm, margin $pm_held"
  if $r_switch gt 1e9
    set sweeping = 0
  end
  let next_gate = $gate_v - 0.01
  set gate_v = "$&next_gate"
  if $gate_v lt 0.2
    set sweeping = 0
  end
end

* report the worst margin only from a sweep that reaches 1 GOhm
* The sweep starts at vdd, so it holds every reachable point from 10 kOhm up even where
* the closed switch is above 10 kOhm.
let r_release_low_ohm = $r_low
let r_release_high_ohm = $r_high
let release_points = $points
print r_release_low_ohm r_release_high_ohm release_points
let covered = $r_high gt 1e9
if covered
  let pm_release_deg = $worst
  print pm_release_deg
else
  echo "no release margin: the switch ran from $r_start Ohm at vdd to $r_high Ohm, short of 1 GOhm"
end
.endc
