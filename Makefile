# lishyst

CONFIG := signoff/lishyst.toml
BANK := signoff/lishyst_bank.toml
CONVEYOR := signoff/lishyst_conveyor.toml
CORE := signoff/lishyst_core.toml
OUTPUT := signoff/lishyst_output.toml
MACRO := signoff/lishyst_macro.toml
REVIEW := signoff/lishyst_review.toml
CROSSINGS := benches/crossings.toml
RECORDS := benches/records.toml
JOBS ?= $(shell nproc)

RUNS := doc/runs

# A recipe that pipes signoff into tee must still fail when signoff does.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# Python environment of every recipe
# The benches' post commands call python3, so the environment's bin leads PATH for signoff too.
# It is made from the first other python3 on PATH and sees that Python's packages, because klayout is one of them.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
SYSTEM_PATH := $(subst $(VENV)/bin:,,$(PATH))
SYSTEM_PYTHON := $(or $(shell PATH='$(SYSTEM_PATH)'; command -v python3),python3)
export PATH := $(VENV)/bin:$(SYSTEM_PATH)
PYTHON_PACKAGES := pytest matplotlib

.PHONY: all function layout views tools python deps test pytest signoff pending review-runs trip-window powerdown-input wake-pulse wake-strong crossings plots records records-corners ber-plot decision mismatch

# whole slicer at typical: 16-bit pattern into the flop
all: function

function: layout python
	signoff sim $(CONFIG) function --corner tt --out build/signoff/function

# drawn cells, from their Magic scripts, into build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := lishyst_bank lishyst_conveyor lishyst_core lishyst_output

layout: $(DRAWN:%=build/layout/%.gds)

# the core and the output block share their row procedures
build/layout/lishyst_core.gds build/layout/lishyst_output.gds: layout/rows.tcl

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	test -s $@

# the macro, from the drawn cells that their scripts saved, with its LEF abstract and its view
layout: build/layout/lishyst.gds
views: doc/lishyst.png

build/layout/lishyst.gds: layout/lishyst.tcl $(DRAWN:%=build/layout/%.gds)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lishyst.tcl </dev/null
	test -s $@
	test -s build/layout/lishyst.lef

# PNG views of the drawn cells, committed under doc
views: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds doc/draw_cell.py | python
	python3 doc/draw_cell.py $< $@

# tools and packages the tests use
deps: tools python

tools:
	@for tool in ngspice magic iverilog vvp yosys signoff python3; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: no ihp-sg13g2 kit under PDK_ROOT ($$PDK_ROOT)"; exit 1; }

# Icarus 12 rejects continue, which the model's parameter reader uses.
	@version=$$(iverilog -V 2>&1 | sed -n 's/^Icarus Verilog version \([0-9]*\)\..*/\1/p' | head -n 1); \
	  test "$${version:-0}" -ge 13 || { echo "error: $$(command -v iverilog) is Icarus Verilog $${version:-of no known version}, and the model needs 13 or later"; exit 1; }

python: $(VENV)/ready

# The environment is marked ready only once its packages are in, so a failed install is made again.
$(VENV)/ready:
	@$(SYSTEM_PYTHON) -c "import klayout.db" 2>/dev/null || { \
	  echo "error: $(SYSTEM_PYTHON) cannot import klayout.db, so install the klayout Python module for it"; exit 1; }
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	$(PYTHON) -c "import klayout.db, pytest, matplotlib"
	touch $@

test: deps pytest signoff pending

# pytest exits with 5 when it collects no test, which fails here like any other status
pytest: python
	python3 -m pytest -v tests

signoff: layout python
	signoff run $(CONFIG) -j $(JOBS)
	signoff run $(BANK) -j $(JOBS)
	signoff run $(CONVEYOR) -j $(JOBS)
	signoff run $(CORE) -j $(JOBS)
	signoff run $(OUTPUT) -j $(JOBS)
	signoff run $(MACRO) -j $(JOBS)
	signoff run $(REVIEW) -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# netlists of every transistor run that a record below makes
NETLISTS := bank, conveyor, core and output block extracted from build/layout

# runs from the design reviews, recorded under doc/runs, failures too
# signoff sim of review bench $(1) with options $(3) into doc/runs/$(2).txt. A missed row exits 1 and is recorded;
# a higher exit status, or a count of runs that printed figure $(5) other than $(4), fails the target.
define record
	mkdir -p $(RUNS) build/signoff
	echo "# written by make $@ from signoff sim $(REVIEW) $(strip $(1) $(3)), $(NETLISTS)" > $(RUNS)/$(2).txt
	signoff sim $(REVIEW) $(1) $(3) --out build/signoff/$(2) -j $(JOBS) 2>&1 | tee build/signoff/$(2).log | tee -a $(RUNS)/$(2).txt; \
	  status=$$?; echo "signoff sim exit status $$status, accepted up to 1" | tee -a $(RUNS)/$(2).txt; test $$status -le 1
	@test $$(grep -c "^$(1) .* $(5)=" build/signoff/$(2).log) -eq $(4) || \
	  { echo "error: not $(4) runs of $(1) printed $(5)" | tee -a $(RUNS)/$(2).txt; exit 1; }
endef

review-runs: trip-window powerdown-input wake-pulse wake-strong

# the trip window over the Iref range at the eleven review corners, from which the datasheet derates Iref
trip-window: layout python
	$(call record,trip_window,trip_window,--at iref=$(IREFS),88,margin_v)

powerdown-input: layout python
	$(call record,powerdown_input,powerdown_input,,22,idd_na)

wake-pulse: layout python
	$(call record,wake_pulse,wake_pulse,,11,out_peak_pct)

wake-strong: layout python
	$(call record,wake_rise,wake_strong,,13,rise_us)

# wake-up at both ends of the Iref range, the rise at 1.2 Iref and the hold at 0.8 Iref, failures too
# The review rows judge the rise at 2 uA and the hold at the skewed corners, so at these inputs a row
# can be missed or left without a figure; signoff exits 1 then, and the record names the row.
.PHONY: wake-iref powerup-pd-low
WAKE_IREF := $(RUNS)/wake_iref.txt

# signoff sim of bench $(1) at tt, slow and fast with iref $(2) and iwake $(3), failing above exit status 1
# or when a run printed no $(4)
define wake_iref_sim
	echo "signoff sim $(REVIEW) $(1) --corner tt,slow,fast --at iref=$(2) --at iwake=$(3)" | tee -a $(WAKE_IREF)
	mkdir -p build/signoff/wake_iref
	signoff sim $(REVIEW) $(1) --corner tt,slow,fast --at iref=$(2) --at iwake=$(3) \
	  --out build/signoff/wake_iref/$(1)_$(2) -j $(JOBS) 2>&1 | tee build/signoff/wake_iref/$(1)_$(2).log | tee -a $(WAKE_IREF); \
	  status=$$?; echo "signoff sim exit status $$status, accepted up to 1" | tee -a $(WAKE_IREF); test $$status -le 1
	@test $$(grep -c " $(4)=" build/signoff/wake_iref/$(1)_$(2).log) -eq 3 || \
	  { echo "error: a run of $(1) at iref=$(2) printed no $(4)" | tee -a $(WAKE_IREF); exit 1; }
endef

wake-iref: layout
	mkdir -p $(RUNS)
	echo "# written by make $@ from signoff sim $(REVIEW) wake_rise and wake_hold, $(NETLISTS)" > $(WAKE_IREF)
	$(call wake_iref_sim,wake_rise,5e-7,6e-7,rise_us)
	$(call wake_iref_sim,wake_rise,4e-6,4.8e-6,rise_us)
	$(call wake_iref_sim,wake_hold,5e-7,4e-7,out_peak_pct)
	$(call wake_iref_sim,wake_hold,4e-6,3.2e-6,out_peak_pct)

# power-up with PD held low through the ramp, at 0.8 and 1.2 Iref, failures too
# The review rows expect PD high through the ramp, so the release rows get no figure here and signoff exits 1.
POWERUP_PD_LOW := $(RUNS)/powerup_pd_low.txt

powerup-pd-low: layout
	mkdir -p $(RUNS)
	echo "# written by make $@ from signoff sim $(REVIEW) powerup --at pdup=0, $(NETLISTS)" > $(POWERUP_PD_LOW)
	mkdir -p build/signoff
	signoff sim $(REVIEW) powerup --corner tt,slow,fast --at pdup=0 --at iwake=8e-7,1.2e-6 \
	  --out build/signoff/powerup_pd_low -j $(JOBS) 2>&1 | tee build/signoff/powerup_pd_low.log | tee -a $(POWERUP_PD_LOW); \
	  status=$$?; echo "signoff sim exit status $$status, accepted up to 1" | tee -a $(POWERUP_PD_LOW); test $$status -le 1
	@test $$(grep -c " out_peak_ramp_pct=" build/signoff/powerup_pd_low.log) -eq 6 || \
	  { echo "error: a run of powerup printed no out_peak_ramp_pct" | tee -a $(POWERUP_PD_LOW); exit 1; }

# short benches once at every crossing of the supply, temperature and process ranges, failures too
crossings: layout python
	mkdir -p $(RUNS)
	echo "# written by make $@ from signoff sim $(CROSSINGS) at every corner of that file, $(NETLISTS)" > $(RUNS)/crossings.txt
	signoff sim $(CROSSINGS) function thresholds step powerdown wake_hold wake_rise trip_window \
	  --out build/signoff/crossings -j $(JOBS) 2>&1 | tee -a $(RUNS)/crossings.txt

# datasheet plots from transistor runs in build/plots, recorded with the figures they show, failures too
PLOTS := build/plots
PLOTS_RECORD := $(RUNS)/plots.txt
IREFS := 5e-7,1e-6,1.5e-6,2e-6,2.5e-6,3e-6,3.5e-6,4e-6
PLOT_CORNERS := tt,slow,fast
DRAW := PYTHONPATH=. python3 doc/plots
comma := ,

# signoff sim of $(1) into $(PLOTS)/$(2), failing above exit status $(3)
define plot_sim
	echo "signoff sim $(CONFIG) $(1) --out $(PLOTS)/$(2) -j $(JOBS)" >> $(PLOTS_RECORD)
	signoff sim $(CONFIG) $(1) --out $(PLOTS)/$(2) -j $(JOBS) 2>&1 | tee -a $(PLOTS_RECORD); \
	  status=$$?; echo "signoff sim exit status $$status, accepted up to $(3)" | tee -a $(PLOTS_RECORD); test $$status -le $(3)
endef

# draw one plot, reading the run folder $(2)
define plot_draw
	echo "doc/plots/$(1).py $(PLOTS)/$(2) doc/plots/$(1).png $(3)" >> $(PLOTS_RECORD)
	$(DRAW)/$(1).py $(PLOTS)/$(2) doc/plots/$(1).png $(3) 2>&1 | tee -a $(PLOTS_RECORD)
endef

plots: layout python
	mkdir -p $(RUNS)
	echo "# written by make $@ from signoff sim $(CONFIG) and doc/plots/*.py, $(NETLISTS)" > $(PLOTS_RECORD)

# The Iref rows hold at tt only, so signoff exits 1 when slow or fast is outside them.
# Each plot fails on its own when a run gave no figure.
	$(call plot_sim,thresholds --corner $(PLOT_CORNERS) --samples 0 --at iref=$(IREFS),thresholds,1)
	$(call plot_sim,thresholds --corner tt --samples 30 --at iref=1e-6,mismatch,0)
	$(call plot_sim,wake_hold wake_rise --corner $(PLOT_CORNERS),wakeup,0)
	$(call plot_sim,model --corner tt,model,0)

	$(call plot_draw,hysteresis,thresholds)
	$(call plot_draw,thresholds,thresholds,$(IREFS))
	$(call plot_draw,wakeup,wakeup)
	$(call plot_draw,mismatch,mismatch)
	$(call plot_draw,step,model)

# decision time against overdrive from 5 to 200 % at tt, slow and fast, recorded with its plot, failures too
# The review row holds the time to 2 us at 10 % only, so signoff exits 1 when a smaller overdrive takes longer.
LEVELS := 1.05,1.1,1.2,1.3,1.5,2,2.5,3
DECISION := $(RUNS)/decision.txt

decision: layout python
	mkdir -p $(RUNS) $(PLOTS)
	echo "# written by make $@ from signoff sim $(REVIEW) decision and doc/plots/decision.py, $(NETLISTS)" > $(DECISION)
	signoff sim $(REVIEW) decision --corner $(PLOT_CORNERS) --at level=$(LEVELS),$(subst $(comma),$(comma)-,-$(LEVELS)) \
	  --out $(PLOTS)/decision -j $(JOBS) 2>&1 | tee $(PLOTS)/decision.log | tee -a $(DECISION); \
	  status=$$?; echo "signoff sim exit status $$status, accepted up to 1" | tee -a $(DECISION); test $$status -le 1
	@test $$(grep -c "^decision .* time_ns=" $(PLOTS)/decision.log) -eq 48 || \
	  { echo "error: not 48 runs of decision printed time_ns" | tee -a $(DECISION); exit 1; }
	$(DRAW)/decision.py $(PLOTS)/decision doc/plots/decision.png 2>&1 | tee -a $(DECISION)

# threshold spread on 200 mismatch samples at slow and fast, failures too
# The statistics come from each sample's post.log, and a sample without both figures fails the target.
MISMATCH := $(RUNS)/mismatch.txt
MISMATCH_RUN := signoff sim $(CONFIG) thresholds --corner slow,fast --samples 200

mismatch: layout python
	mkdir -p $(RUNS) build/signoff
	echo "# written by make $@ from $(MISMATCH_RUN), $(NETLISTS)" > $(MISMATCH)
	$(MISMATCH_RUN) -j $(JOBS) --out build/signoff/mismatch 2>&1 | tee build/signoff/mismatch.log | tee -a $(MISMATCH); \
	  status=$$?; echo "signoff sim exit status $$status, accepted up to 1" | tee -a $(MISMATCH); test $$status -le 1
	python3 -m measure.mismatch build/signoff/mismatch --corner slow,fast --samples 200 2>&1 | tee -a $(MISMATCH)

# long noisy records on the real-number model at one corner, failures too
# The model and noise benches come first, so the model's parameters and its noise share one run.
CORNER ?= tt
RECORD = $(RUNS)/records_$(CORNER).txt

records: SHELL := /bin/bash
records: .SHELLFLAGS := -o pipefail -ec
records: layout python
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
ber-plot: python
	python3 doc/plots/ber.py doc/plots/ber.png $(sort $(wildcard $(RUNS)/records_*.txt))
