* Bias current reference

.subckt reference vdd vss bias_en settle record ib_trim2 ib_trim1 ib_trim0 iota ibuf ips vref vwell hold

* Invert the enable
xp_invert enable_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter for the NMOS clamps and the follower's supply switch
xn_invert enable_n bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter for the NMOS clamps and the follower's supply switch

* Run the core
xn_unit nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 nA at gm/ID near 23, 4 um length keeps the ibuf mirror error under 10 %
xn_wide1 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, eight put about 72 mV on the degeneration
xn_wide2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
xn_wide3 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
xn_wide4 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
xn_wide5 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
xn_wide6 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
xn_wide7 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
xn_wide8 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
xp_feed1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA unit, whole units keep ratios free of narrow-width shifts
xp_feed2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA unit, one of five
xp_feed3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA unit, one of five
xp_feed4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA unit, one of five
xp_feed5 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA unit, one of five
xp_diode1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA unit, one of five
xp_diode2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA unit, one of five
xp_diode3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA unit, one of five
xp_diode4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA unit, one of five
xp_diode5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA unit, one of five

* Trim the degeneration
xr_fixed degen trim_a vss sky130_fd_pr__res_high_po_0p35 l=1118 $ 10.5 steps, 1.43 MOhm in all at code 100 for 50 nA
xr_step4 trim_a trim_b vss sky130_fd_pr__res_high_po_0p35 l=425 $ four steps
xr_step2 trim_b trim_c vss sky130_fd_pr__res_high_po_0p35 l=212 $ two steps
xr_step1 trim_c vss vss sky130_fd_pr__res_high_po_0p35 l=106 $ one step, about 8 % of the current
xn_short4 trim_a ib_trim2 trim_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance under 1 % of the degeneration
xn_short2 trim_b ib_trim1 trim_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance under 1 % of the degeneration
xn_short1 trim_c ib_trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance under 1 % of the degeneration

* Start the core
* The injector pulls the PMOS gates down until the core's own current empties kick.
* Once kick is low, no start-up branch carries current.
xn_arm kick_ground bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the injector in power-down
xn_inject pbias kick kick_ground vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA pull the PMOS gates down; 8 um, because 0.42/16 left the start-up at ss_cold within 2 us of its limit, and 0.42/20 fails the zero-supply operating point at ss
xn_sense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, empties kick once the core runs
xp_disarm kick bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, raises kick in power-down
xc_kick kick vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF lifts kick with the supply on a ramp from zero

* Mirror the outputs
xp_iota1 iota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, ten make 100 nA
xp_iota2 iota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, ten make 100 nA
xp_iota3 iota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, ten make 100 nA
xp_iota4 iota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, ten make 100 nA
xp_iota5 iota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, ten make 100 nA
xp_iota6 iota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, ten make 100 nA
xp_iota7 iota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, ten make 100 nA
xp_iota8 iota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, ten make 100 nA
xp_iota9 iota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, ten make 100 nA
xp_iota10 iota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, ten make 100 nA
xp_ips1 ips pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, two make 20 nA
xp_ips2 ips pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, two make 20 nA
xn_ibuf1 ibuf nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, two make 100 nA
xn_ibuf2 ibuf nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, two make 100 nA

* Build the well bias
* Trim the vref resistor with the same bits, so the drop below the replica holds at 0.19 V.
* The chain runs at 200 nA like the follower's copy below, because the pseudo-resistor
* and replica wells hang about 5 pF on vwell, which 50 nA left short of its operating
* point when the gate line's hold ends at ss_cold.
xp_vref1 vwell pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two 1/2 fingers, five make about 200 nA; 2 um long so that pbias carries a quarter of the gate that 4 um units would add, and the start-up keeps its pace
xp_vref2 vwell pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of five
xp_vref3 vwell pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of five
xp_vref4 vwell pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of five
xp_vref5 vwell pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of five
xn_lift vwell vwell vref_core vss sky130_fd_pr__nfet_01v8_lvt w=20 l=6 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the follower's gate-source voltage at its current density, body effect included
xn_replica vref_core vref_core vref_source vss sky130_fd_pr__nfet_01v8_lvt w=20 l=6 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ OTA input pair current density, 60 nA a square
xr_vref_fixed vref_source vref_a vss sky130_fd_pr__res_high_po_0p35 l=743 $ 0.66 times xr_fixed at four times its current, sets the 0.19 V drop below the replica
xr_vref_step4 vref_a vref_b vss sky130_fd_pr__res_high_po_0p35 l=283 $ 0.66 times xr_step4
xr_vref_step2 vref_b vref_c vss sky130_fd_pr__res_high_po_0p35 l=141 $ 0.66 times xr_step2
xr_vref_step1 vref_c vss vss sky130_fd_pr__res_high_po_0p35 l=71 $ 0.66 times xr_step1
xn_vref_short4 vref_a ib_trim2 vref_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times xn_short4
xn_vref_short2 vref_b ib_trim1 vref_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times xn_short2
xn_vref_short1 vref_c ib_trim0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times xn_short1

* Build the follower's gate voltage
* This copy of the vwell chain feeds only the follower's gate filter. The wells on vwell
* carry nanoamperes of displacement current while the pseudo-resistor bias settles,
* which would move a shared chain by a millivolt just as the filter is sampled. Its
* 200 nA charges the 2 pF filter within the settling state at ss_cold.
xp_copy1 vcopy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, five make 200 nA
xp_copy2 vcopy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, one of five
xp_copy3 vcopy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, one of five
xp_copy4 vcopy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, one of five
xp_copy5 vcopy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, one of five
xn_copy_lift vcopy vcopy copy_core vss sky130_fd_pr__nfet_01v8_lvt w=20 l=6 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xn_lift
xn_copy_replica copy_core copy_core copy_source vss sky130_fd_pr__nfet_01v8_lvt w=20 l=6 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xn_replica
xr_copy_fixed copy_source copy_a vss sky130_fd_pr__res_high_po_0p35 l=743 $ as xr_vref_fixed
xr_copy_step4 copy_a copy_b vss sky130_fd_pr__res_high_po_0p35 l=283 $ as xr_vref_step4
xr_copy_step2 copy_b copy_c vss sky130_fd_pr__res_high_po_0p35 l=141 $ as xr_vref_step2
xr_copy_step1 copy_c vss vss sky130_fd_pr__res_high_po_0p35 l=71 $ as xr_vref_step1
xn_copy_short4 copy_a ib_trim2 copy_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xn_vref_short4
xn_copy_short2 copy_b ib_trim1 copy_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xn_vref_short2
xn_copy_short1 copy_c ib_trim0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xn_vref_short1

* Build the sink bias
xp_sink_feed1 nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ five units, two make 100 nA
xp_sink_feed2 nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ five units, one of two
xn_sink_diode1 nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, two copied one to one by the sinks
xn_sink_diode2 nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of two

* Filter the follower's gate and the sink gates
* Neither filtered node carries a clamp, because a device with a voltage across it would
* leak picoamperes through the pseudo-resistor and move vref by tens of millivolts. Every
* junction on a filtered node lies in a well held at the filter's own voltage.
xp_filter_gate1 vcopy filter_gate_mid filter_gate_mid vcopy sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pseudo-resistor of standard threshold, 10 um long so its corner stays low at ff_hot
xp_filter_gate2 follow_gate filter_gate_mid filter_gate_mid vcopy sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half, back to back
xc_filter_gate follow_gate vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
xp_filter_sink1 nsink filter_sink_mid filter_sink_mid nsink sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pseudo-resistor in its own well on nsink
xp_filter_sink2 sink_gate filter_sink_mid filter_sink_mid nsink sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half, back to back
xc_filter_sink sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF

* Precharge the filters from the wake until settle falls
* A set-reset latch remembers that settle or record has been high, so the switches stay
* closed through the starting and settling states and open as the release begins. vref
* is then already filtered when the summing nodes let go of it. record sets the latch
* too, so a channel held in recording without a settle pulse is filtered as well, and
* the recording operating point has one solution. The latch's low side, hold, keeps
* the pseudo-resistor gate line at vss from power-down until settle.
xp_seen1 seen_mid1 enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch, reset by power-down
xp_seen2 seen hold seen_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
xn_seen1 seen enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
xn_seen2 seen hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
xp_unseen1 seen_mid2 settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch, set by settle
xp_unseen3 seen_mid3 record seen_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch, set by record
xp_unseen2 hold seen seen_mid3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
xn_unseen1 hold settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
xn_unseen3 hold record vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
xn_unseen2 hold seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
xp_record_invert record_n record vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xn_record_invert record_n record vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xp_precharge1 precharge_mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge_n is low while bias_en, not record, and settle or not seen
xp_precharge2 precharge_n settle precharge_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic gate
xp_precharge3 precharge_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic gate
xp_precharge4 precharge_n record_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic gate
xn_precharge1 precharge_n hold precharge_low1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic gate
xn_precharge2 precharge_n settle precharge_low1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic gate
xn_precharge3 precharge_low1 bias_en precharge_low2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic gate
xn_precharge4 precharge_low2 record_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic gate
xp_charge_gate follow_gate precharge_n vcopy vcopy sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in the filter's well, so its junctions sit at zero bias; wide enough to pass the full 200 nA
xp_charge_sink sink_gate precharge_n nsink nsink sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the filter's well like xp_charge_gate, with a low threshold because it passes only 0.5 V

* Buffer vref
* The settle switch hangs the non-inverting summing node, about 21 pF, on vref at every
* wake-up. The follower sources that charge at once and its 100 nA sink pulls it back,
* where the bare replica would take hundreds of microseconds.
xp_follow_supply follow_drain enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the follower off in power-down in place of a clamp on its gate; 1 um length because the gate stays charged and leakage through the switch flows on into the vref clamp
xn_follow1 follow_drain follow_gate vref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of xn_lift at its current density, so the follower drops its gate-source voltage exactly
xn_follow2 follow_drain follow_gate vref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second half of the follower
xn_sink1 vref sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, two make the follower's 100 nA
xn_sink2 vref sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, two make the follower's 100 nA

* Clamp the bias lines in power-down
xp_hold_pbias pbias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 0.5 um length for low leakage
xn_hold_nbias nbias enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 0.5 um length for low leakage
xn_hold_iota iota enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 0.5 um length for low leakage
xn_hold_ips ips enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 0.5 um length for low leakage
xp_hold_ibuf ibuf bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 0.5 um length for low leakage
xn_hold_vref vref enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 0.5 um length for low leakage
xn_hold_vwell vwell enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 0.5 um length for low leakage
xn_hold_nsink nsink enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 0.5 um length for low leakage

.ends reference
