* capacitive feedback network

.include sizes.spice

.subckt feedback vss in_p in_n sum_m sum_p out vref vgps vwell

* inverting side
xc1m sum_m in_p sky130_fd_pr__cap_mim_m3_1 w=10 l={10*fb_c1_units} $ C1, 105 units of 200 fF; C1/C2 centres the gain after loop-gain and buffer losses
xc2m sum_m out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ C2, one 200 fF unit
xrpm1 sum_m vgps rm1 vwell sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pseudo-resistor, three in series for W/L 0.0083 at the kit's 20 um length limit; wells on vwell, 0.47 V above vref, so the gate keeps 0.1 V of drive at ff_hot
xrpm2 rm1 vgps rm2 vwell sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 30 um2 of gate in all, above the 20 um2 that the CMRR budget asks of each pseudo-resistor
xrpm3 rm2 vgps out vwell sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ third of the series

* non-inverting side
xc1p sum_p in_n sky130_fd_pr__cap_mim_m3_1 w=10 l={10*fb_c1_units} $ matched to xc1m
xc2p sum_p vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xc2m
xrpp1 sum_p vgps rp1 vwell sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xrpm1
xrpp2 rp1 vgps rp2 vwell sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xrpm2
xrpp3 rp2 vgps vref vwell sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xrpm3

* load that sets the upper corner
xcl load vss sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2 $ 2.22 pF with the pair's gm sets f_H, near 10.6 kHz at tt and 8.5 kHz at ss_cold on the extracted core; 10 % below the first 2.45 pF, because f_H spread 4 % over mismatch, and the load moves f_H in full where the tail current moves it as about I^0.8
xrl out load vss sky130_fd_pr__res_high_po_0p35 l=1100 $ 1.1 MOhm at tt puts a zero near 60 kHz, which holds the settle loop's margin while the switches release; it costs about 15 % of f_H

.ends feedback
