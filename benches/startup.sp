* Reference start-up

* Select the run
.param enabled=0 ramp=0

* Supply the reference and the cells
vsupply vdd 0 pwl(0 {ramp ? 0 : vdd} 10u {vdd})
vcells vdd_cells 0 pwl(0 {ramp ? 0 : vdd} 10u {vdd})

* Drive the enable and code 100
venable enable_source 0 pwl(0 {enabled*vdd} {ramp ? 1n : 1u} {enabled*vdd} {ramp ? 10u : 1.002u} {vdd})
renable enable_source enable_in 1k $ source impedance of the driving logic
xenable enable_in 0 0 vdd_cells vdd_cells bias_en sky130_fd_sc_hd__buf_2 $ kit buffer that drives bias_en in the macro
rtrim2 vdd_cells trim2_in 1k $ source impedance of the trim pad
xtrim2 trim2_in 0 0 vdd_cells vdd_cells ib_trim2 sky130_fd_sc_hd__buf_2 $ kit buffer
rtrim1 trim1_in 0 1k $ source impedance of the trim pad
xtrim1 trim1_in 0 0 vdd_cells vdd_cells ib_trim1 sky130_fd_sc_hd__buf_2 $ kit buffer
rtrim0 trim0_in 0 1k $ source impedance of the trim pad
xtrim0 trim0_in 0 0 vdd_cells vdd_cells ib_trim0 sky130_fd_sc_hd__buf_2 $ kit buffer

xref vdd 0 bias_en 0 0 ib_trim2 ib_trim1 ib_trim0 iota ibuf ips vref vwell hold reference

* Load with the next stages
* The OTA follows vref with its output on its inverting input, as in settle mode.
viota iota iota_load 0 $ ammeter for the reference current
xota vdd 0 vref amp amp iota_load ota
xps vdd 0 0 hold ips fl_trim3 0 0 0 vref vref vwell vgps pseudo_bias
xbuf vdd 0 amp out ibuf buffer
rtrim3 vdd_cells trim3_in 1k $ source impedance of the trim pad
xtrim3 trim3_in 0 0 vdd_cells vdd_cells fl_trim3 sky130_fd_sc_hd__buf_2 $ kit buffer, code 1000
xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ ADC sampling capacitor, 1 pF

* Guide the enabled operating point to the started core
.nodeset v(xref.kick)=0 v(xref.nbias)={0.5*enabled} v(xref.pbias)={(vdd-0.9)*enabled}

* Damp the trapezoidal ringing that the enable edge starts in i(viota)
.option method=gear

.control
set num_threads=1
save viota#branch vsupply#branch vref xref.kick

* Find the started operating point
alterparam enabled=1
reset
op
let iref_na = i(viota)/1n
let vref_v = v(vref)
let kick_v = v(xref.kick)
set iref_op = "$&iref_na"
set vref_op = "$&vref_v"
set kick_op = "$&kick_v"
echo "started operating point: iota $iref_op nA, vref $vref_op V, kick $kick_op V"

* Release the enable at 1 us
alterparam enabled=0
reset
tran 10n 50u 0 50n
let deviation = abs(i(viota)/1n - $iref_op)/$iref_op
meas tran enable_settled when deviation=0.05 fall=last
meas tran enable_end find deviation at=50u
meas tran enable_supply avg vsupply#branch from=45u to=50u
meas tran powerdown_supply avg vsupply#branch from=0.2u to=0.9u
let t_enable_us = (enable_settled - 1u)/1u
let enable_ok = enable_end lt 0.05
let isupply_na = -enable_supply/1n
let ipd_na = -powerdown_supply/1n
set t_enable = "$&t_enable_us"
set enable_ok = "$&enable_ok"
set isupply = "$&isupply_na"
set ipd = "$&ipd_na"
echo "enable release: settled $t_enable us after the edge, in band at the end $enable_ok"

* Ramp the supply from zero
alterparam ramp=1
reset
tran 10n 50u 0 50n
let deviation = abs(i(viota)/1n - $iref_op)/$iref_op
meas tran ramp_settled when deviation=0.05 fall=last
meas tran ramp_end find deviation at=50u
let t_ramp_us = ramp_settled/1u
let ramp_ok = ramp_end lt 0.05
set t_ramp = "$&t_ramp_us"
set ramp_ok = "$&ramp_ok"
echo "supply ramp: settled $t_ramp us after the ramp began, in band at the end $ramp_ok"

* Report the worse start, only from a started core that stays in band
let started = ($iref_op gt 10) & ($kick_op lt 0.1)
if started & $enable_ok & $ramp_ok
  let t_enable_us = $t_enable
  let t_ramp_us = $t_ramp
  let t_start_us = t_enable_us
  if t_ramp_us gt t_enable_us
    let t_start_us = t_ramp_us
  end
  print t_enable_us t_ramp_us
  print t_start_us
  let iref_na = $iref_op
  let vref_v = $vref_op
  let isupply_na = $isupply
  let ipd_na = $ipd
  print iref_na vref_v
  print isupply_na ipd_na
else
  echo "no start-up figure: the core did not start, or left the 5 % band"
end
.endc
