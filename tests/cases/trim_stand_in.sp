* trim stand-in, an RC band-pass whose low corner follows fl_trim
.param fl_b3=1 fl_b2=0 fl_b1=0 fl_b0=0
.param fl_code={8*fl_b3 + 4*fl_b2 + 2*fl_b1 + fl_b0}

vin in 0 dc 0 ac 1
xcouple in mid sky130_fd_pr__cap_mim_m3_1 w=50 l=50
rleak mid 0 {190meg * pwr(2, (8 - fl_code) / 4) * 1.8 / vdd} tc1=0.004
xlow mid out stand_in_lowpass
