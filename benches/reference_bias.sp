* reference output currents at code 100

* supplies, recording, code 100
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vsettle settle 0 0
vrecord record 0 {vdd}
vtrim2 ib_trim2 0 {vdd}
vtrim1 ib_trim1 0 0
vtrim0 ib_trim0 0 0

* loads at the voltages that the OTA, the buffer and pseudo_bias hold
viota iota 0 dc 0.55
vibuf ibuf 0 dc 0.9
vips ips 0 dc 0.5
xdut vdd 0 bias_en settle record ib_trim2 ib_trim1 ib_trim0 iota ibuf ips vref vwell hold reference

* Guide the operating point to the started core
.nodeset v(xdut.kick)=0 v(xdut.nbias)=0.5 v(xdut.pbias)={vdd-0.9}

.control
set num_threads=1
op
let iota_na = i(viota)/1n
let ibuf_na = -i(vibuf)/1n
let ips_na = i(vips)/1n
let vref_v = v(vref)
let vwell_v = v(vwell)
print iota_na ibuf_na ips_na vref_v vwell_v
.endc

.end
