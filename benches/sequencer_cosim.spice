* Wake-up sequencer in d_cosim

.subckt sequencer_cosim vdd vss clk rst_n wake sc7 sc6 sc5 sc4 sc3 sc2 sc1 sc0 bias_en settle ready

* Take the clock straight to the bridge
* A kit buffer on the clock switches every half period and takes four times
* the run time, while the bridge sees only the threshold crossing.
rin_clk clk clk_in 1k

* Buffer the inputs
xin_rst_n rst_n vss vss vdd vdd rst_n_in sky130_fd_sc_hd__buf_2
xin_wake wake vss vss vdd vdd wake_in sky130_fd_sc_hd__buf_2
xin_sc7 sc7 vss vss vdd vdd sc7_in sky130_fd_sc_hd__buf_2
xin_sc6 sc6 vss vss vdd vdd sc6_in sky130_fd_sc_hd__buf_2
xin_sc5 sc5 vss vss vdd vdd sc5_in sky130_fd_sc_hd__buf_2
xin_sc4 sc4 vss vss vdd vdd sc4_in sky130_fd_sc_hd__buf_2
xin_sc3 sc3 vss vss vdd vdd sc3_in sky130_fd_sc_hd__buf_2
xin_sc2 sc2 vss vss vdd vdd sc2_in sky130_fd_sc_hd__buf_2
xin_sc1 sc1 vss vss vdd vdd sc1_in sky130_fd_sc_hd__buf_2
xin_sc0 sc0 vss vss vdd vdd sc0_in sky130_fd_sc_hd__buf_2

* Sample the buffered inputs
* Both thresholds sit at mid-supply, so an input between them never reaches
* the logic as an unknown. Every bridge and the d_cosim instance get 10 ps
* delays in place of their 1 ns defaults.
aread [%vd(clk_in vss) %vd(rst_n_in vss) %vd(wake_in vss)
+ %vd(sc7_in vss) %vd(sc6_in vss) %vd(sc5_in vss) %vd(sc4_in vss)
+ %vd(sc3_in vss) %vd(sc2_in vss) %vd(sc1_in vss) %vd(sc0_in vss)]
+ [clk_d rst_n_d wake_d sc7_d sc6_d sc5_d sc4_d sc3_d sc2_d sc1_d sc0_d] sequencer_read
.model sequencer_read adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Run the compiled RTL
* The port order follows the module, with settle_cycles most significant bit
* first. ngspice lowers the case of sim_args, so the project path must be in
* lower case.
alogic [clk_d rst_n_d wake_d sc7_d sc6_d sc5_d sc4_d sc3_d sc2_d sc1_d sc0_d]
+ [bias_en_d settle_d ready_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* Drive the outputs at the supply level
awrite [bias_en_d settle_d ready_d] [%vd(bias_en_out vss) %vd(settle_out vss) %vd(ready_out vss)]
+ sequencer_write
.model sequencer_write dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* Buffer the outputs
xout_bias_en bias_en_out vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xout_settle settle_out vss vss vdd vdd settle sky130_fd_sc_hd__buf_2
xout_ready ready_out vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

.ends sequencer_cosim
