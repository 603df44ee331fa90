# singlespike

PYTHON ?= python3
CONFIG := signoff/singlespike.toml
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
BENCHES := ac noise trim loop cmrr supply startup wakeup wake_step gate_wake function model release vref
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
ICARUS := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

.PHONY: all tables size rtl cells layout layout-picture pictures sequencer-check sim corners mc crossings sizes-check trim wake-cases model datasheet flow test check clean

all: rtl cells

# gm/ID tables and sizing
tables:
	$(PYTHON) -m singlespike.tables --out build/tables

size: build/tables
	$(PYTHON) -m singlespike.size --tables build/tables --out circuits/sizes.spice

build/tables:
	$(MAKE) tables

# sequencer for d_cosim and its testbench
rtl: build/rtl/sequencer.vvp build/tb/sequencer_tb.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	$(ICARUS) -s sequencer -o $@ $< $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

build/tb/sequencer_tb.vvp: tb/sequencer_tb.sv rtl/sequencer.sv
	mkdir -p build/tb
	$(ICARUS) -s sequencer_tb -o $@ tb/sequencer_tb.sv rtl/sequencer.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

sequencer-check: build/tb/sequencer_tb.vvp
	vvp -n $<

# stock OpenROAD flow, and the routed netlist as kit cells for the supply bench
flow:
	bash flow/run.sh

cells: build/rtl/sequencer_cells.spice

build/rtl/sequencer_cells.spice: rtl/sequencer.sv flow/config.mk flow/constraint.sdc flow/netlist.tcl singlespike/cells_netlist.py
	bash flow/run.sh
	mkdir -p build/rtl
	$(PYTHON) -m singlespike.cells_netlist

# drawn blocks from the kit's device generators
layout:
	$(PYTHON) -m layout.core
	$(PYTHON) -m layout.switches
	$(PYTHON) -m layout.buffer
	$(PYTHON) -m layout.bias

layout-picture: layout pictures

pictures:
	$(PYTHON) layout/plot.py doc/core_layout.png ota feedback
	$(PYTHON) layout/plot.py doc/switches_buffer_layout.png switches buffer
	$(PYTHON) layout/plot.py doc/bias_layout.png pseudo_bias reference

# benches while designing
sim: rtl cells layout
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

corners: rtl cells layout
	for corner in $(CORNERS); do $(MAKE) --no-print-directory sim CORNER=$$corner || exit 1; done

# crossings of the supply range against the process corners, and of the passives
CROSSING_BENCHES := startup ac noise loop cmrr supply function wakeup wake_step gate_wake vref release

crossings: rtl cells layout
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.62 --out build/crossings/ff_hot_1v62
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_cold --at vdd=1.98 --out build/crossings/ss_cold_1v98
	for passives in low high; do for process in ss ff tt; do \
	    $(PYTHON) -m singlespike.trim --corner $$process --res $$passives --cap $$passives --out build/crossings/trim_$${process}_$$passives || exit 1; \
	done; done

mc: rtl layout
	signoff sim $(CONFIG) cmrr --corner tt --samples 300
	signoff sim $(CONFIG) wakeup --corner tt --samples 40

trim:
	$(PYTHON) -m singlespike.trim --corner $(CORNER)

# wake-ups at both settle clamps and after wakes aborted in settling and in releasing, and the
# low corner after a wake aborted 2 us in
wake-cases: rtl
	$(PYTHON) -m singlespike.wakeup --corner $(CORNER) --settle-cycles 48 --out build/wakeup/$(CORNER)_settle48
	$(PYTHON) -m singlespike.wakeup --corner $(CORNER) --settle-cycles 80 --out build/wakeup/$(CORNER)_settle80
	$(PYTHON) -m singlespike.wakeup --corner $(CORNER) --abort-cycle 60 --out build/wakeup/$(CORNER)_abort_settling
	$(PYTHON) -m singlespike.wakeup --corner $(CORNER) --abort-cycle 130 --out build/wakeup/$(CORNER)_abort_releasing
	$(PYTHON) -m singlespike.wakestep --corner $(CORNER) --abort-us 2 --out build/wake_step/$(CORNER)_abort_2us

model:
	$(PYTHON) -m singlespike.model --corner $(CORNER)

# datasheet and its curves from the last signoff runs
datasheet: pictures
	$(PYTHON) -m singlespike.datasheet

# sign-off, as CI runs it
test:
	$(PYTHON) -m pytest -q tests

# Fail when the committed sizes differ from what the tables give
sizes-check:
	$(MAKE) --no-print-directory tables
	$(MAKE) --no-print-directory size
	@git diff --exit-code circuits/sizes.spice || { echo "circuits/sizes.spice differs from what make size writes: run make tables size and commit circuits/sizes.spice"; exit 1; }

check: sizes-check rtl cells layout test
	signoff run signoff/ota.toml
	signoff run signoff/feedback.toml
	signoff run signoff/switches.toml
	signoff run signoff/buffer.toml
	signoff run signoff/reference.toml
	signoff run signoff/pseudo_bias.toml
	signoff run $(CONFIG)
	$(MAKE) --no-print-directory datasheet
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
