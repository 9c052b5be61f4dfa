# lishyst

CONFIG := signoff/lishyst.toml
BANK := signoff/lishyst_bank.toml
CORE := signoff/lishyst_core.toml
REVIEW := signoff/lishyst_review.toml
CROSSINGS := benches/crossings.toml
RECORDS := benches/records.toml
JOBS ?= $(shell nproc)
RUNS := doc/runs

.PHONY: all function layout views deps test pytest signoff pending review-runs trip-window powerdown-input wake-pulse wake-strong crossings records records-corners ber-plot

# whole slicer at typical: 16-bit pattern into the flop
all: function

function:
	signoff sim $(CONFIG) function --corner tt --out build/signoff/function

# drawn cells, from their Magic scripts, into build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := lishyst_bank lishyst_core

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	test -s $@

# PNG views of the drawn cells, committed under doc
PYTHON ?= $(or $(PYTHON_EXE),python3)

views: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds doc/draw_cell.py
	$(PYTHON) doc/draw_cell.py $< $@

# tools and packages the tests use
deps:
	@for tool in ngspice magic iverilog vvp signoff python3; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: no ihp-sg13g2 kit under PDK_ROOT ($$PDK_ROOT)"; exit 1; }
	python3 -m pip install --quiet --disable-pip-version-check pytest
	python3 -c "import klayout.db" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check klayout
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check matplotlib

test: deps pytest signoff pending

pytest:
	python3 -m pytest -v tests

signoff: layout
	signoff run $(CONFIG) -j $(JOBS)
	signoff run $(BANK) -j $(JOBS)
	signoff run $(CORE) -j $(JOBS)
	signoff run $(REVIEW) -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# runs from the design reviews, recorded under doc/runs, failures too
define record
	mkdir -p $(RUNS)
	echo "# written by make $@ from signoff sim $(REVIEW) $(1)" > $(RUNS)/$(2).txt
	signoff sim $(REVIEW) $(1) --out build/signoff/$(2) -j $(JOBS) 2>&1 | tee -a $(RUNS)/$(2).txt
endef

review-runs: trip-window powerdown-input wake-pulse wake-strong

trip-window:
	$(call record,trip_window,trip_window)

powerdown-input:
	$(call record,powerdown_input,powerdown_input)

wake-pulse:
	$(call record,wake_pulse,wake_pulse)

wake-strong:
	$(call record,wake_rise,wake_strong)

# short benches once at every crossing of the supply, temperature and process ranges, failures too
crossings:
	mkdir -p $(RUNS)
	echo "# written by make $@ from signoff sim $(CROSSINGS) at every corner of that file" > $(RUNS)/crossings.txt
	signoff sim $(CROSSINGS) function thresholds step powerdown wake_hold wake_rise trip_window \
	  --out build/signoff/crossings -j $(JOBS) 2>&1 | tee -a $(RUNS)/crossings.txt

# long noisy records on the real-number model at one corner, failures too
# The model and noise benches come first, so the model's parameters and its noise share one run.
CORNER ?= tt
RECORD = $(RUNS)/records_$(CORNER).txt

records: SHELL := /bin/bash
records: .SHELLFLAGS := -o pipefail -ec
records: layout
	mkdir -p $(RUNS)
	echo "# written by make $@ CORNER=$(CORNER) from signoff sim $(RECORDS) model noise and the model in Icarus" > $(RECORD)
	start=$$(date +%s); \
	signoff sim $(RECORDS) model noise --corner $(CORNER) --out build/records/$(CORNER) -j 2 2>&1 | tee -a $(RECORD); \
	echo "benches took $$(( $$(date +%s) - start )) s" | tee -a $(RECORD); \
	python3 -u -m measure.records --corner $(CORNER) --run build/records/$(CORNER) --out build/records/icarus_$(CORNER) \
	  -j 3 2>&1 | tee -a $(RECORD)
	$(MAKE) ber-plot

records-corners:
	$(MAKE) records CORNER=tt
	$(MAKE) records CORNER=slow
	$(MAKE) records CORNER=fast

# BER against amplitude from every recorded corner
ber-plot:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots/ber.py doc/plots/ber.png $(sort $(wildcard $(RUNS)/records_*.txt))
