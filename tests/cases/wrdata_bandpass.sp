* wrdata layout, band-pass
vin in 0 dc 0 ac 1
c1 in high 1.32629u
r1 high 0 1k
e1 gain 0 high 0 100
r2 gain out 1k
c2 out 0 17.6839n
.control
set num_threads=1
ac dec 20 1 200k
wrdata bandpass_plain.txt v(out)
set wr_singlescale
set wr_vecnames
wrdata bandpass_ac.txt v(out)
.endc
.end
