# lishyst

CONFIG := signoff/lishyst.toml
REVIEW := signoff/lishyst_review.toml
JOBS ?= $(shell nproc)
RUNS := doc/runs

.PHONY: all function deps test pytest signoff pending review-runs trip-window powerdown-input wake-pulse wake-strong

# whole slicer at typical: 16-bit pattern into the flop
all: function

function:
	signoff sim $(CONFIG) function --corner tt --out build/signoff/function

# tools and packages the tests use
deps:
	@for tool in ngspice signoff python3; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: no ihp-sg13g2 kit under PDK_ROOT ($$PDK_ROOT)"; exit 1; }
	python3 -m pip install --quiet --disable-pip-version-check pytest

test: deps pytest signoff pending

pytest:
	python3 -m pytest -v tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)
	signoff run $(REVIEW) -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# runs from the design reviews, recorded under doc/runs, failures too
review-runs: trip-window powerdown-input wake-pulse wake-strong

trip-window:
	mkdir -p $(RUNS)
	echo "# written by make $@ from signoff sim $(REVIEW) trip_window" > $(RUNS)/trip_window.txt
	signoff sim $(REVIEW) trip_window --out build/signoff/trip_window -j $(JOBS) 2>&1 | tee -a $(RUNS)/trip_window.txt

powerdown-input:
	mkdir -p $(RUNS)
	echo "# written by make $@ from signoff sim $(REVIEW) powerdown_input" > $(RUNS)/powerdown_input.txt
	signoff sim $(REVIEW) powerdown_input --out build/signoff/powerdown_input -j $(JOBS) 2>&1 | tee -a $(RUNS)/powerdown_input.txt

wake-pulse:
	mkdir -p $(RUNS)
	echo "# written by make $@ from signoff sim $(REVIEW) wake_pulse" > $(RUNS)/wake_pulse.txt
	signoff sim $(REVIEW) wake_pulse --out build/signoff/wake_pulse -j $(JOBS) 2>&1 | tee -a $(RUNS)/wake_pulse.txt

wake-strong:
	mkdir -p $(RUNS)
	echo "# written by make $@ from signoff sim $(REVIEW) wake_rise" > $(RUNS)/wake_strong.txt
	signoff sim $(REVIEW) wake_rise --out build/signoff/wake_strong -j $(JOBS) 2>&1 | tee -a $(RUNS)/wake_strong.txt
