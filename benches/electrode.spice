* electrode model

.subckt electrode tissue pin voffset=0 noisy=1
vdc tissue a dc {voffset}
rs a b 10k noisy={noisy}
cdl b pin 1n
rct b pin 100meg
.ends electrode
