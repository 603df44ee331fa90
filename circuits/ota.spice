* telescopic cascode ota

.include sizes.spice

.subckt ota vdd vss inp inn out iota

* input pair, weak inversion, sized for flicker
xm1 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w={ota_pair_w} l={ota_pair_l} ad={0.29*ota_pair_w} as={0.29*ota_pair_w} pd={2*(ota_pair_w+0.29)} ps={2*(ota_pair_w+0.29)} $ 600 um2 holds in-band flicker power to 15 % of thermal; gm/ID 24 at 1 uA
xm2 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w={ota_pair_w} l={ota_pair_l} ad={0.29*ota_pair_w} as={0.29*ota_pair_w} pd={2*(ota_pair_w+0.29)} ps={2*(ota_pair_w+0.29)} $ matched to xm1

* nmos cascodes
xm3 x1 vcn n1 vss sky130_fd_pr__nfet_01v8 w={ota_ncas_w} l={ota_ncas_l} ad={0.29*ota_ncas_w} as={0.29*ota_ncas_w} pd={2*(ota_ncas_w+0.29)} ps={2*(ota_ncas_w+0.29)} $ gm/ID 22, weak inversion, gm ro near 75 with 0.1 V of vdsat
xm4 out vcn n2 vss sky130_fd_pr__nfet_01v8 w={ota_ncas_w} l={ota_ncas_l} ad={0.29*ota_ncas_w} as={0.29*ota_ncas_w} pd={2*(ota_ncas_w+0.29)} ps={2*(ota_ncas_w+0.29)} $ matched to xm3

* pmos load, strong inversion
xm5 p1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={ota_load_w} l={ota_load_l} ad={0.29*ota_load_w} as={0.29*ota_load_w} pd={2*(ota_load_w+0.29)} ps={2*(ota_load_w+0.29)} $ gm/ID 4.6 keeps gm5/gm1 near 0.19; 18 um length holds its flicker near 5 % of the pair's noise power
xm6 p2 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={ota_load_w} l={ota_load_l} ad={0.29*ota_load_w} as={0.29*ota_load_w} pd={2*(ota_load_w+0.29)} ps={2*(ota_load_w+0.29)} $ matched to xm5

* pmos cascodes
xm7 x1 vcp p1 vdd sky130_fd_pr__pfet_01v8_lvt w={ota_pcas_w} l={ota_pcas_l} ad={0.29*ota_pcas_w} as={0.29*ota_pcas_w} pd={2*(ota_pcas_w+0.29)} ps={2*(ota_pcas_w+0.29)} $ gm/ID 16, small vdsat leaves room for xm5
xm8 out vcp p2 vdd sky130_fd_pr__pfet_01v8_lvt w={ota_pcas_w} l={ota_pcas_l} ad={0.29*ota_pcas_w} as={0.29*ota_pcas_w} pd={2*(ota_pcas_w+0.29)} ps={2*(ota_pcas_w+0.29)} $ matched to xm7

* tail and bias mirror
xm9 tail iota vss vss sky130_fd_pr__nfet_01v8 w={ota_tail_fingers} l=4 nf={ota_tail_fingers} ad={0.29*ota_tail_fingers} as={0.29*ota_tail_fingers} pd={2*(ota_tail_fingers+0.29)} ps={2*(ota_tail_fingers+0.29)} $ fingers of the diode, 2 uA; vdsat near 0.1 V fits under the pair
xm10 iota iota vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the 100 nA reference current

* pmos cascode bias
xm11 vcp iota vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the diode's current, 60 nA
xm12 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ standard-threshold diode; its threshold above the lvt load gives xm5 0.5 to 0.6 V of drain-source voltage

* nmos cascode bias
xm13 vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of xm12's current
xm14 vcn vcn nb vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two stacked diodes put vcn one cascode gate-source voltage above the pair's drain
xm15 nb nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lower diode of the stack

.ends ota
