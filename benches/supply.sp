* singlespike supply current

.include fixture.spice
.include ../build/rtl/sequencer_cells.spice

.param fl_b3=1 fl_b2=0 fl_b1=0 fl_b0=0

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* recording, then power-down from 100 us
ven en 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
vset set 0 0
vrec rec 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
vi2 i2 0 {vdd}
vi1 i1 0 0
vi0 i0 0 0
vf3 f3 0 {fl_b3*vdd}
vf2 f2 0 {fl_b2*vdd}
vf1 f1 0 {fl_b1*vdd}
vf0 f0 0 {fl_b0*vdd}

xfix vdd 0 vdrv 0 0 out en set rec i2 i1 i0 f3 f2 f1 f0 fixture

* sequencer as kit cells from the routed netlist, off, on the macro's supply
* d_cosim draws no current, so the logic's leakage and the clock it still sees while
* off are counted here. Its clock runs in the power-down window alone, because every
* edge of 109 cells costs seconds of run time. The macro's bias_en comes from the
* bench, so the active window holds the logic in its off state too.
vclk clk 0 pulse(0 {vdd} 275.5u 5n 5n 0.495u 1u)
vrst rst_n 0 pwl(0 0 2u 0 2.005u {vdd})
vwake wake 0 0
vs7 s7 0 0
vs6 s6 0 {vdd}
vs5 s5 0 0
vs4 s4 0 0
vs3 s3 0 {vdd}
vs2 s2 0 0
vs1 s1 0 0
vs0 s0 0 0
xseq vdd 0 clk rst_n wake s7 s6 s5 s4 s3 s2 s1 s0 seq_bias_en seq_settle seq_ready sequencer_cells

* Tight charge and truncation tolerances keep the flip-flops from changing state ahead
* of their clock, which the defaults allow across a 5 ns edge.
.option chgtol=1e-16 trtol=1

.control
set num_threads=1
save vdd vdd#branch out
tran 0.2u 300u
meas tran i_active avg i(vdd) from=50u to=100u
meas tran i_pd avg i(vdd) from=280u to=300u
meas tran v_supply avg v(vdd) from=50u to=100u
let p_active_uw = -i_active*v_supply*1e6
let i_pd_na = -i_pd*1e9
print p_active_uw i_pd_na
.endc
