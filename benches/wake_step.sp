* singlespike electrode steps after a wake

.include fixture.spice
.include sequencer_cosim.spice

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock and wake, their edges written by the runner, and reset with 5 ns edges
vclk clk 0 pwl(clock_edges)
vwake wake 0 pwl(wake_edges)
vrst rst_n 0 pwl(0 0 2u 0 2.005u {vdd})

* settle_cycles from the runner
vs7 s7 0 {settle_b7*vdd}
vs6 s6 0 {settle_b6*vdd}
vs5 s5 0 {settle_b5*vdd}
vs4 s4 0 {settle_b4*vdd}
vs3 s3 0 {settle_b3*vdd}
vs2 s2 0 {settle_b2*vdd}
vs1 s1 0 {settle_b1*vdd}
vs0 s0 0 {settle_b0*vdd}

* tissue steps of opposite sign on the two electrodes, written by the runner
vtp tis_p 0 pwl(tissue_p_edges)
vtn tis_n 0 pwl(tissue_n_edges)

* static trim pins, fl_trim from the runner
vi2 i2 0 {vdd}
vi1 i1 0 0
vi0 i0 0 0
vf3 f3 0 {fl_b3*vdd}
vf2 f2 0 {fl_b2*vdd}
vf1 f1 0 {fl_b1*vdd}
vf0 f0 0 {fl_b0*vdd}

xseq vdrv 0 clk rst_n wake s7 s6 s5 s4 s3 s2 s1 s0 bias_en_pin settle_pin ready sequencer_cosim
xfix vdd 0 vdrv tis_p tis_n out bias_en_pin settle_pin ready i2 i1 i0 f3 f2 f1 f0 fixture
