* singlespike macro

.include reference.spice
.include pseudo_bias.spice
.include channel.spice

.subckt singlespike vdd vss in_p in_n out bias_en settle record ib_trim2 ib_trim1 ib_trim0 fl_trim3 fl_trim2 fl_trim1 fl_trim0
xref vdd vss bias_en settle record ib_trim2 ib_trim1 ib_trim0 iota ibuf ips vref vwell hold reference
xps vdd vss settle hold ips fl_trim3 fl_trim2 fl_trim1 fl_trim0 vref vref vwell vgps pseudo_bias
xch vdd vss in_p in_n out vref vwell vgps iota ibuf settle record bias_en channel
.ends singlespike
