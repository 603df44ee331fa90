* feedback network capacitance ratio

* bias of the pseudo-resistors
vwell vwell 0 dc 1.07
vgps vgps 0 dc 0.6

* every node held at 0.6 V, one side driven at a time
vinp in_p 0 dc 0.6 ac 1
vinn in_n 0 dc 0.6 ac 1
vout out 0 dc 0.6 ac 0
vref vref 0 dc 0.6 ac 0
vsm sum_m 0 dc 0.6 ac 0
vsp sum_p 0 dc 0.6 ac 0
xdut 0 in_p in_n sum_m sum_p out vref vgps vwell feedback

.control
set num_threads=1

* read the summing-node currents with the inputs driven, then out, then vref
ac lin 1 1k 1k
alter vinp acmag=0
alter vinn acmag=0
alter vout acmag=1
ac lin 1 1k 1k
alter vout acmag=0
alter vref acmag=1
ac lin 1 1k 1k
let c1m = abs(imag(ac1.i(vsm)))/(2*pi*1k)
let c1p = abs(imag(ac1.i(vsp)))/(2*pi*1k)
let c2m = abs(imag(ac2.i(vsm)))/(2*pi*1k)
let c2p = abs(imag(ac3.i(vsp)))/(2*pi*1k)
let ratio = c1m/c2m
let ratio_p = c1p/c2p
let c1_ff = c1m*1e15
let c2_ff = c2m*1e15
let c1p_ff = c1p*1e15
let c2p_ff = c2p*1e15
let out_to_sum_p_ff = abs(imag(ac2.i(vsp)))/(2*pi*1k)*1e15
print c1_ff c2_ff c1p_ff c2p_ff ratio ratio_p out_to_sum_p_ff
.endc

.end
