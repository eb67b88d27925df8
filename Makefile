PYTHON ?= python3
VENV := .venv
CORNER := tt
JOBS ?= $(shell nproc)

# The venv comes first on PATH so that signoff's bench commands find its python,
# and PYTHONPATH=src so that a fault's copy of the project runs its own source.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := src

# One BLAS thread a process, since the loop's eigensolver threads would fight the ngspice runs for the cores
export OPENBLAS_NUM_THREADS := 1
POLAR := python -m polar

.PHONY: setup lib study cases routed check clean

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

lib: setup
	$(POLAR) netlists
	$(POLAR) characterise --corner $(CORNER) --view extracted --view plain -j $(JOBS)
	$(POLAR) driver --corner $(CORNER) -j $(JOBS)
	$(POLAR) sinks --corner $(CORNER) -j $(JOBS)
	$(POLAR) lib --corner $(CORNER)
	$(POLAR) wires --corner $(CORNER) -j $(JOBS)
	$(POLAR) reference --corner $(CORNER) -j $(JOBS)
	$(POLAR) loop --corner $(CORNER) -j $(JOBS)
	$(POLAR) sta --corner $(CORNER) -j $(JOBS)
	$(POLAR) playback --corner $(CORNER) -j $(JOBS)
	$(POLAR) report --corner $(CORNER)

# Every study on every pin, with the receiver report under reports/CORNER/study
study: setup
	$(POLAR) netlists
	$(POLAR) characterise --corner $(CORNER) --view extracted --view plain --studies every-pin -j $(JOBS)
	$(POLAR) report --corner $(CORNER) receivers

cases: setup
	python tests/cases/make_cases.py tests/cases/trees

# The routed fixture, from the OpenROAD flow run in build/flow
FLOW_RESULTS := build/flow/results/sky130hd/clock_block/base
routed:
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/tests/cases/routed/config.mk \
		WORK_HOME=$(CURDIR)/build/flow NUM_CORES=$(JOBS) OR_SEED=1
	cp $(FLOW_RESULTS)/6_final.spef tests/fixtures/routed/clock_block.spef
	cp $(FLOW_RESULTS)/6_final.v tests/fixtures/routed/clock_block.v

check: lib
	python -m pytest -q tests
	$(POLAR) check --corner $(CORNER)
	signoff run signoff/polar.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
