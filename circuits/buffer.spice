* source-follower buffer

.include sizes.spice

.subckt buffer vdd vss in out ibuf

* bias mirror
xmd ibuf ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the 100 nA reference current
xms out ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four fingers of the diode, 0.4 uA; vdsat under 0.3 V

* follower in its own well
xmf vss in out out sky130_fd_pr__pfet_01v8_lvt w={buffer_follower_w} l={buffer_follower_l} ad={0.29*buffer_follower_w} as={0.29*buffer_follower_w} pd={2*(buffer_follower_w+0.29)} ps={2*(buffer_follower_w+0.29)} $ gm/ID 20, gm 8 uS puts the pole with 1 pF near 1.3 MHz; body on source keeps the gain near 0.97

.ends buffer
