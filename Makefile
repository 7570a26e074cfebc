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

# CI's fixed sample, measured afresh on every landing: hdll under both criteria, because the constraint tables of a
# cell share their runs and the committed ones were measured together
SAMPLE_KITS := hdll
SAMPLE_CRITERIA := passfail pushout
SAMPLE := build/lib/tt/lirem_hdll__tt__passfail.lib build/lib/tt/lirem_hdll__tt__pushout10.lib

.PHONY: venv kit measure model merge remodel lib publish copy sample map replay replay-sample replay-one omitted test check \
        signoff report built clean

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

# Copy the built libraries to lib/, replay every table of them in full, leave out any table that misses, and
# write the cell reports from the figures
publish: venv
	$(LIREM) publish $(SELECT)
	$(LIREM) replay $(SELECT) --scope full --record
	$(LIREM) report $(SELECT)

# Copy the built (or, with SOURCE=remodel, the remodelled) libraries to lib/ without a replay: the faults' builds
copy: venv
	$(LIREM) publish $(SELECT) $(if $(SOURCE),--source $(SOURCE))

# The refined tables of all four libraries do not fit CI's hour on 2 cores, so CI measures hdll afresh and models
# every committed library again from its committed measurements.
sample:
	$(MAKE) lib KITS="$(SAMPLE_KITS)" CRITERIA="$(SAMPLE_CRITERIA)"
	$(MAKE) remodel

map: venv
	$(LIREM) map $(SELECT)

replay: venv
	$(LIREM) replay $(SELECT) $(if $(ONLY),--only $(ONLY)) $(if $(SCOPE),--scope $(SCOPE))

# CI replays the fresh sample in full and every committed table at one point in its last interval
replay-sample: venv
	$(LIREM) replay $(SELECT) --kits $(SAMPLE_KITS) --criteria $(SAMPLE_CRITERIA) --scope full

replay-one: venv
	$(LIREM) replay $(SELECT) --scope one

omitted: venv
	$(LIREM) omitted

report: venv
	$(LIREM) report $(SELECT)

test: venv
	$(PY) -m pytest -q

signoff:
	signoff run signoff/lirem.toml -D criterion=passfail
	signoff run signoff/lirem.toml -D criterion=pushout10

# make check judges the committed libraries against a fresh build of the sample
built:
	@for library in $(SAMPLE); do test -f $$library || { echo "make check: $$library is missing: run make lib first"; exit 1; }; done

check: built
	$(MAKE) remodel
	$(MAKE) test map omitted replay-sample replay-one signoff

clean:
	rm -rf build
