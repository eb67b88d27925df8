PYTHON ?= python3
VENV := .venv
CORNER := tt
JOBS ?= $(shell nproc)

# The venv comes first on PATH so that signoff's bench commands find its python,
# and PYTHONPATH=src so that a fault's copy of the project runs its own source.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := src
POLAR := python -m polar

.PHONY: setup lib study cases check clean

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
	$(POLAR) report --corner $(CORNER)

# Every study on every pin, with the receiver report under reports/CORNER/study
study: setup
	$(POLAR) netlists
	$(POLAR) characterise --corner $(CORNER) --view extracted --view plain --studies every-pin -j $(JOBS)
	$(POLAR) report --corner $(CORNER) receivers

cases: setup
	python tests/cases/make_cases.py tests/cases/trees

check: lib
	python -m pytest -q tests
	$(POLAR) check --corner $(CORNER)
	signoff run signoff/polar.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
