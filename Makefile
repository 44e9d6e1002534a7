CONFIG := signoff/leira.toml
BENCH ?= converter
CORNER ?= tt

.PHONY: all run test bench rtl setup clean plots

all: run

setup: build/.setup

build/.setup: requirements.txt
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ $^

run: setup rtl
	signoff sim $(CONFIG) converter --corner tt

bench: setup rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs, and the target fails if any of them failed
test: setup rtl
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

plots: run
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots/converter_waves.py build/signoff/leira.sim.converter/spec/converter/tt/converter.dat doc/img/converter_tt.png --title "converter at tt, schematic"
