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

.PHONY: venv kit measure model merge lib map read test check signoff report clean

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

kit: venv
	$(LIREM) kit $(SELECT)

measure: kit
	$(LIREM) measure $(SELECT)

model: venv
	$(LIREM) model $(SELECT)

merge: model
	$(LIREM) merge $(SELECT)

lib: measure
	$(MAKE) merge

map: venv
	$(LIREM) map $(SELECT)

read: venv
	$(LIREM) read

report: venv
	$(LIREM) report $(SELECT)

test: venv
	$(PY) -m pytest -q

signoff:
	signoff run signoff/lirem.toml -D criterion=passfail
	signoff run signoff/lirem.toml -D criterion=pushout10

check: test read map signoff

clean:
	rm -rf build
