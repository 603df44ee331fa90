* cmrr stand-in, a difference amplifier whose common-mode leak grows with fl_trim
.param fl_b3=1 fl_b2=0 fl_b1=0 fl_b0=0
.param fl_code={8*fl_b3 + 4*fl_b2 + 2*fl_b1 + fl_b0}

vsp tis_p 0 dc 0 ac 1
vsn tis_n 0 dc 0 ac 0
rsp tis_p 0 1meg
rsn tis_n 0 1meg
edm amplified 0 tis_p tis_n 100
ecm out amplified tis_n 0 {0.01*(1 + fl_code)}
rout out 0 1meg
