# TheTrimLNA build, tests and sign-off

VENV   := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

CONFIG := signoff/trimlna.toml
TYPICAL_BENCHES := power ac sparam noise iip3 trim chain startup

.PHONY: all venv rtl tables cells layout pictures rules sizing pytest signoff pending test run crossings margins settle codes model flow plots clean

all: rtl tables cells layout

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

venv: $(VENV)/.installed

# SAR logic for d_cosim; the wrapper goes first so its timescale covers trim_sar
rtl: build/rtl/trim_sar_cosim.vvp
build/rtl/trim_sar_cosim.vvp: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -s trim_sar_cosim -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

tables: build/gmid/.done
build/gmid/.done: trimlna/gmid.py | venv
	$(PYTHON) -m trimlna.gmid --out build/gmid
	touch $@

# the DAC netlist is typed out by its generator; a stale copy fails here
cells: venv
	$(PYTHON) trimlna/gen_dac.py --out build/dac_id4.spice
	diff -u cells/dac_id4.spice build/dac_id4.spice

# drawn leaves
build/gds/lna_core.gds: layout/lna_core.py layout/devices.py layout/wiring.py cells/lna_core.spice | venv
	$(PYTHON) layout/lna_core.py
build/gds/dac_id4.gds: layout/dac_id4.py layout/devices.py layout/wiring.py trimlna/gen_dac.py | venv
	$(PYTHON) layout/dac_id4.py
layout: build/gds/lna_core.gds build/gds/dac_id4.gds

pictures: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/lna_core.gds -rd png=doc/lna_core_layout.png -rd width=1000
	klayout -zz -r layout/plot.py -rd gds=build/gds/dac_id4.gds -rd png=doc/dac_id4_layout.png -rd width=800

# LU.b and wide-metal spacing on the drawn leaves; a missing GDS fails here
rules: layout
	$(PYTHON) layout/rules.py build/gds/lna_core.gds build/gds/dac_id4.gds

sizing: tables
	$(PYTHON) -m trimlna.sizing --tables build/gmid

pytest: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each judged whole
signoff: all
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest sizing rules signoff pending

# trim and measure at typical; a missed row is a result, a row that gets no value fails.
# signoff sim exits with 1 for a missed row as well, so each run is judged by its values.csv.
run: all
	for bench in $(TYPICAL_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/run/$$bench || echo "run: $$bench exited with $$?"; \
	done
	@echo; echo "Figures at typical (core and DAC extracted), from each run's values.csv:"
	status=0; for bench in $(TYPICAL_BENCHES); do \
	    $(PYTHON) -m trimlna.runs --config $(CONFIG) --bench $$bench --corners tt build/run/$$bench || status=1; \
	done; exit $$status

# each block's shortest bench at the crossings of supply, temperature and passives, outside CI;
# a missed row is a result, a row that gets no value fails
CROSSING_BENCHES := ac sparam noise stability iip3 startup trim standby
crossings: all
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim sweeps/crossings.toml $$bench --out build/crossings/$$bench || echo "crossings: $$bench exited with $$?"; \
	done
	@echo; echo "Figures at the crossings (core and DAC extracted), from each run's values.csv:"
	status=0; for bench in $(CROSSING_BENCHES); do \
	    $(PYTHON) -m trimlna.runs --config sweeps/crossings.toml --bench $$bench build/crossings/$$bench || status=1; \
	done; exit $$status

# datasheet plots from signoff sim runs, core and DAC extracted; the runs go to build/plots
plots: all
	$(PYTHON) -m trimlna.plots --out doc/plots

# trim logic through the kit's OpenROAD flow; outputs in build/flow
flow:
	bash benches/flow.sh

# the model's IIP3, improvement and NF against code at every corner, beside the transistors' trimmed IIP3
model: all
	signoff sim $(CONFIG) model --corner tt,ss_hot,ss_cold,ff_cold --out build/model || echo "model: exited with $$?"
	@for folder in build/model/spec/model/*/; do echo "$$folder"; cat "$$folder/command.log"; done
	$(PYTHON) -m trimlna.runs --config $(CONFIG) --bench model --corners tt,ss_hot,ss_cold,ff_cold build/model

# Vds - Vdsat of every stacked device at codes 0 and 31, sign-off corners and crossings, outside CI
margins: all
	signoff sim sweeps/margins.toml margins --schematic --at code=0,31 --out build/margins || echo "margins: exited with $$?"
	$(PYTHON) -m trimlna.runs --config sweeps/margins.toml --bench margins build/margins

# sensing settling after a code step and after test rises, which sets the SAR's cycle counts; outside CI
settle: all
	signoff sim sweeps/settle.toml settle --out build/settle || echo "settle: exited with $$?"
	$(PYTHON) -m trimlna.runs --config sweeps/settle.toml --bench settle build/settle

# two-tone IIP3 and its improvement over I_D4 off at every other code and the top one, tt,
# ss_hot and ff_cold, core and DAC extracted; outside CI (221 CPU-minutes on 8 cores)
CODE_SWEEP := 0,2,4,6,8,10,12,14,16,18,20,22,24,26,28,30,31
codes: all
	signoff sim sweeps/codes.toml iip3_code --at code=$(CODE_SWEEP) --out build/codes || echo "codes: exited with $$?"
	$(PYTHON) -m trimlna.codes build/codes --codes $(CODE_SWEEP) --out doc/codes.csv

clean:
	rm -rf build spec
