* fast-settle and power-down switches

.subckt switches vdd vss sum_m sum_p out vref settle record bias_en

* settle switches, equal so their charge is common mode
xsm sum_m settle out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8.6 kOhm at ss_cold with body effect puts its pole with C1 near 880 kHz, over five times the settle loop's crossover; about 0.3 fC of channel charge
xsp sum_p settle vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xsm

* join gate drive
xinp bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter, drives two gates
xinn bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* join transmission gate, closed in power-down
xjn sum_m bias_en_b sum_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only holds the two nodes together, so minimum size
xjp sum_m bias_en sum_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes nodes that have drifted high

.ends switches
