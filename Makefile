# TheTrimLNA build, tests and sign-off

VENV   := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

CONFIG := signoff/trimlna.toml
TYPICAL_BENCHES := power ac sparam noise iip3 trim chain startup

.PHONY: all venv rtl tables cells sizing pytest signoff pending test run clean

all: rtl tables cells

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

sizing: tables
	$(PYTHON) -m trimlna.sizing --tables build/gmid

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest sizing signoff pending

# trim and measure at typical; a missed row is a result, a bench that gives no value fails
run: all
	mkdir -p build
	rm -f build/run.log
	for bench in $(TYPICAL_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 2>&1 | tee -a build/run.log; done
	@echo; echo "Rows at typical (schematic):"; grep '^row ' build/run.log
	@! grep -q 'not measured' build/run.log

clean:
	rm -rf build spec
