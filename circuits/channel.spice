* recording channel

.include ota.spice
.include feedback.spice
.include switches.spice
.include buffer.spice

.subckt channel vdd vss in_p in_n out vref vwell vgps iota ibuf settle record bias_en
xota vdd vss sum_p sum_m amp iota ota
xfb vss in_p in_n sum_m sum_p amp vref vgps vwell feedback
xsw vdd vss sum_m sum_p amp vref settle record bias_en switches
xbuf vdd vss amp out ibuf buffer
.ends channel
