* trim stand-in cells
.subckt stand_in_lowpass in out
egain amplified 0 in 0 100
rlow amplified out 100k
clow out 0 150p
.ends
