* wrdata layout, resistor noise
vin in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 20 1 200k
setplot noise1
wrdata resistor_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
