CONFIG := signoff/leira.toml
comma := ,
space := $(subst ,, )
BENCH ?= converter
CORNER ?= tt

.PHONY: all run test bench rtl flow setup clean plots layout layout-plots crossings burst-margin mismatch \
	datasheet-runs datasheet-plots datasheet-characteristics

all: run

setup: build/.setup

build/.setup: requirements.txt
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ $^

# the flow's gate netlist of the sequencer, as kit cells for the power-down bench
KIT_HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

flow: build/flow/sequencer_gates.spice

build/flow/sequencer_gates.spice: rtl/sequencer.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/report.tcl flow/gates_spice.py meas/flow.py
	rm -rf build/flow/sequencer
	flow/run.sh build/flow/sequencer
	python3 flow/gates_spice.py build/flow/sequencer/sequencer_cells.v $(KIT_HD_SPICE) $@

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := comparator hyst_mirror power_stage flying_cap drivers

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# magic keeps going after a script error, so a missing gds is the failure
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.log 2>&1
	test -f $@ || (tail -20 build/layout/$*.log; false)

layout-plots: layout
	$(PYTHON_EXE) doc/plots/layout_png.py build/layout/comparator.gds doc/img/comparator_layout.png --width 800
	$(PYTHON_EXE) doc/plots/layout_png.py build/layout/hyst_mirror.gds doc/img/hyst_mirror_layout.png
	$(PYTHON_EXE) doc/plots/layout_png.py build/layout/power_stage.gds doc/img/power_stage_layout.png --width 900
	$(PYTHON_EXE) doc/plots/layout_png.py build/layout/flying_cap.gds doc/img/flying_cap_layout.png --width 1200
	$(PYTHON_EXE) doc/plots/layout_png.py build/layout/drivers.gds doc/img/drivers_layout.png

run: setup rtl flow layout
	signoff sim $(CONFIG) converter --corner tt

bench: setup rtl flow layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs, and the target fails if any of them failed
test: setup rtl flow layout
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

plots: run
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots/converter_waves.py build/signoff/leira.sim.converter/spec/converter/tt/converter.dat doc/img/converter_tt.png --title "converter at tt, extracted comparator and hyst_mirror"

# outside CI: every bench once at each crossing of the ranges, one run at a time
# the model bench, the logic's own benches and the datasheet's benches without rows are left out
CROSSING_BENCHES := comp_hyst comp_delay comp_offset comp_icmr comp_current powerdown seq_restart ready_stop converter

# and the longest burst at code 11, slow and hot, with VREF raised by 3 sigma of the 200-sample offset
BURST_OFFSET := 7.47m

crossings: setup rtl flow layout burst-margin
	sweeps/crossings.sh $(CROSSING_BENCHES)
	python3 -m sweeps.crossings_table build/crossings doc/crossings.rst sweeps/crossings.toml \
	  --benches $(subst $(space),$(comma),$(CROSSING_BENCHES)) --burst build/crossings/burst.log

# the burst run alone rewrites only its own section of the page
burst-margin: setup rtl flow layout
	sweeps/logged.sh build/crossings/burst.log \
	  signoff sim $(CONFIG) converter --corner ss_cold --at temp=105 --at hyst1=1 --at vref_offset=$(BURST_OFFSET) \
	    --samples 0 -j 2 --out build/crossings/runs/burst
	python3 -m sweeps.crossings_table --update-burst doc/crossings.rst build/crossings/burst.log

# outside CI: 200 seeded mismatch samples of the offset bench, two at a time
mismatch: setup layout
	sweeps/logged.sh build/mismatch/comp_offset.log \
	  signoff sim $(CONFIG) comp_offset --corner tt --samples 200 -j 2 --out build/mismatch/signoff
	python3 -m sweeps.mismatch build/mismatch/comp_offset.log build/mismatch/signoff/spec/comp_offset tt doc/mismatch.rst

# outside CI: the datasheet's runs, one simulation at a time, each bench and corner in its own folder
# comp_overdrive, comp_noise, comp_loop and logic_power have no row, so signoff run leaves them out
DATASHEET := build/datasheet
DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_BENCHES := comp_hyst comp_overdrive comp_noise comp_loop logic_power
CHARACTERISTICS_BENCHES := comp_delay comp_icmr comp_current powerdown seq_restart converter

datasheet-runs: setup rtl flow layout
	mkdir -p $(DATASHEET)
	for bench in $(DATASHEET_BENCHES); do for corner in $(DATASHEET_CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner --out $(DATASHEET)/$${bench}_$$corner \
	    > $(DATASHEET)/$${bench}_$$corner.log || exit 1; \
	done; done
	# a missed row, such as the open loop_delay_slow_hot, is printed in the page, but a failed run stops here
	signoff sim $(CONFIG) $(CHARACTERISTICS_BENCHES) -j 1 --out $(DATASHEET)/characteristics \
	  > $(DATASHEET)/characteristics.log || ! grep -E "runs? failed|exited with|ngspice:" $(DATASHEET)/characteristics.log
	test -s $(DATASHEET)/characteristics/spec/values.csv

# the 200 samples of make mismatch
MISMATCH_RUN ?= build/mismatch/signoff/spec/comp_offset

datasheet-plots: setup
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots/hysteresis.py $(foreach corner,$(DATASHEET_CORNERS),$(corner)=$(DATASHEET)/comp_hyst_$(corner)) doc/img/hysteresis.png
	python3 doc/plots/overdrive.py $(foreach corner,$(DATASHEET_CORNERS),$(corner)=$(DATASHEET)/comp_overdrive_$(corner)) doc/img/overdrive.png
	python3 doc/plots/offset_histogram.py $(MISMATCH_RUN) doc/img/offset_histogram.png
	python3 doc/plots/wakeup.py $(DATASHEET)/characteristics/spec/converter/tt/converter.dat doc/img/wakeup_tt.png \
	  --title "wake-up at tt, extracted comparator and hyst_mirror"

# RUN names the run in the page, and VALUES may name the values.csv of a CI run instead
VALUES ?= $(DATASHEET)/characteristics/spec/values.csv $(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET)/comp_hyst_$(corner)/spec/values.csv)
RUN ?= make datasheet-runs at commit $(shell git rev-parse --short HEAD)
datasheet-characteristics:
	python3 doc/plots/characteristics.py $(VALUES) --run "$(RUN)"

MODEL_CORNERS := tt ss_cold ff_hot

.PHONY: model-records model-plots

# outside CI: the model bench at each corner, one at a time, then the model's sweeps with each
# corner's parameters and a transistor run at light load, then the record and its plots
model-records: setup rtl flow layout
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model/signoff_$$corner || exit 1; \
	done
	python3 -m model.records build/model doc/model_records.rst
	$(MAKE) model-plots

model-plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots/model_records.py build/model doc/img
