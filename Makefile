# Lirem: characterise, model, merge and prove

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
LIREM := $(PY) -m lirem.cli

KITS ?= hd hdll
CORNERS ?= tt
CELLS ?= dfrtp_1
CRITERIA ?= passfail pushout
FRACTION ?= 0.10
JOBS ?=
SELECT = --kits $(KITS) --corners $(CORNERS) --cells $(CELLS) --criteria $(CRITERIA) --fraction $(FRACTION) $(if $(JOBS),-j $(JOBS))

.PHONY: venv kit measure model merge remodel lib publish sample map read replay omitted test check signoff report clean

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

kit: venv
	$(LIREM) kit $(SELECT)

measure: kit
	$(LIREM) measure $(SELECT) $(if $(ONLY),--only $(ONLY)) $(if $(START),--start $(START))

model: venv
	$(LIREM) model $(SELECT) $(if $(FILL),--fill $(FILL))

merge: model
	$(LIREM) merge $(SELECT)

lib: measure
	$(MAKE) merge

# Model the committed libraries again from the measurements committed beside them
remodel: kit
	$(LIREM) remodel $(SELECT)

# Copy the built (or, with SOURCE=remodel, the remodelled) libraries to lib/, where they are committed
publish: venv
	$(LIREM) publish $(SELECT) $(if $(SOURCE),--source $(SOURCE))

# CI's fixed sample, measured afresh: hdll under pass-fail. Every library is also modelled again from its
# committed measurements, because the refined tables of all four do not fit CI's hour on 2 cores.
sample:
	$(MAKE) lib KITS=hdll CRITERIA=passfail
	$(MAKE) remodel

map: venv
	$(LIREM) map $(SELECT)

read: venv
	$(LIREM) read

replay: venv
	$(LIREM) replay $(SELECT) $(if $(ONLY),--only $(ONLY))

omitted: venv
	$(LIREM) omitted

report: venv
	$(LIREM) report $(SELECT)

test: venv
	$(PY) -m pytest -q

signoff:
	signoff run signoff/lirem.toml -D criterion=passfail
	signoff run signoff/lirem.toml -D criterion=pushout10

check: test read map replay omitted signoff

clean:
	rm -rf build
