* singlespike test fixture

.include ../circuits/singlespike.spice
.include electrode.spice

.param electrode_noise=1

.subckt fixture vdd vss vdrv tis_p tis_n out bias_en_in settle_in record_in ibt2 ibt1 ibt0 flt3 flt2 flt1 flt0

* electrodes
xep tis_p in_p electrode voffset=30m noisy={electrode_noise}
xen tis_n in_n electrode voffset=-20m noisy={electrode_noise}

* digital pins through kit buffers on their own supply
xbe bias_en_in vss vss vdrv vdrv bias_en sky130_fd_sc_hd__buf_2
xbs settle_in vss vss vdrv vdrv settle sky130_fd_sc_hd__buf_2
xbr record_in vss vss vdrv vdrv record sky130_fd_sc_hd__buf_2
xbi2 ibt2 vss vss vdrv vdrv ib_trim2 sky130_fd_sc_hd__buf_2
xbi1 ibt1 vss vss vdrv vdrv ib_trim1 sky130_fd_sc_hd__buf_2
xbi0 ibt0 vss vss vdrv vdrv ib_trim0 sky130_fd_sc_hd__buf_2
xbf3 flt3 vss vss vdrv vdrv fl_trim3 sky130_fd_sc_hd__buf_2
xbf2 flt2 vss vss vdrv vdrv fl_trim2 sky130_fd_sc_hd__buf_2
xbf1 flt1 vss vss vdrv vdrv fl_trim1 sky130_fd_sc_hd__buf_2
xbf0 flt0 vss vss vdrv vdrv fl_trim0 sky130_fd_sc_hd__buf_2

* macro and its ADC sampling capacitor
xdut vdd vss in_p in_n out bias_en settle record ib_trim2 ib_trim1 ib_trim0 fl_trim3 fl_trim2 fl_trim1 fl_trim0 singlespike
xadc out vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.ends fixture
