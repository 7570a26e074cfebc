# Lirem: characterise, model, merge and prove

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
LIREM := $(PY) -m lirem.cli

KITS ?= hd hdll
CORNERS ?= tt
# The buffers get their delay and capacitance alone, and the stages that serve flops and latches pass over them
BUFFERS := buf_2 buf_8
ALL_CELLS := dfrtp_1 dfrtp_4 dfstp_2 dfrtn_1 dlrtp_1 sdfrtp_1 $(BUFFERS)
CELLS ?= $(ALL_CELLS)
CRITERIA ?= passfail pushout
FRACTION ?= 0.10
# The clock's active phase (ns) of the conditioned start's cycle under the forced state
HIGH_PHASE ?= 1000
# The starts that make measure and make replay run; a start left out is taken from the committed measurements
STARTS ?= dc conditioned
JOBS ?=
SELECT = --kits $(KITS) --corners $(CORNERS) --cells $(CELLS) --criteria $(CRITERIA) --fraction $(FRACTION) --high-phase $(HIGH_PHASE) \
         --starts $(STARTS) $(if $(JOBS),-j $(JOBS))
# With FILL=committed the library holds every cell, those not in CELLS taken whole from the committed measurements
MERGED = $(if $(FILL),$(ALL_CELLS),$(CELLS))
MERGE_SELECT = --kits $(KITS) --corners $(CORNERS) --cells $(MERGED) --criteria $(CRITERIA) --fraction $(FRACTION)

# CI's fixed sample, measured afresh on every landing: hdll dfrtp_1 from the conditioned start under both criteria,
# because a start's constraint tables share their runs and the committed ones were measured together; the DC start
# is taken from the committed measurements
SAMPLE_KITS := hdll
SAMPLE_CRITERIA := passfail pushout
SAMPLE_CELLS := dfrtp_1
SAMPLE_STARTS := conditioned
SAMPLE := build/lib/tt/lirem_hdll__tt__passfail.lib build/lib/tt/lirem_hdll__tt__pushout10.lib

.PHONY: venv kit measure model merge remodel lib publish copy sample map replay replay-sample replay-one omitted contour releasing paths test check \
        signoff signoff-report report compare phases dependent built clean

venv: $(VENV)/.installed

# The venv keeps the pip that it comes with, and each module of the packages is compiled when first imported:
# a fresh venv took 38 s so, against 97 s with pip upgraded and every module compiled at install (2026-12-21)
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-compile -e .
	touch $@

kit: venv
	$(LIREM) kit $(MERGE_SELECT)

measure: kit
	$(LIREM) measure $(SELECT) $(if $(ONLY),--only $(ONLY)) $(if $(START),--start $(START))

model: venv
	$(LIREM) model $(MERGE_SELECT) $(if $(FILL),--fill $(FILL) --measured $(CELLS))

merge: model
	$(LIREM) merge $(MERGE_SELECT)

# make lib ends with make dependent on the selected cells; CI's sample sets DEPENDENT=no, because the contour and the
# corner case of every cell read the committed libraries and its hour on 2 cores holds them only as a replay
DEPENDENT ?= yes
lib: measure
	$(MAKE) merge
	$(if $(filter yes,$(DEPENDENT)),$(MAKE) dependent)

# Model the committed libraries again from the measurements committed beside them
remodel: kit
	$(LIREM) remodel $(SELECT)

# Copy the built libraries to lib/, replay every table of them in full, leave out any table that misses, and
# write the cell reports from the figures
publish: venv
	$(LIREM) publish $(SELECT)
	$(LIREM) replay $(SELECT) --scope full --record
	$(LIREM) report $(SELECT)
	$(LIREM) compare $(SELECT)
	$(LIREM) phases $(SELECT)
	$(LIREM) contour-replay $(SELECT) --scope full
	$(LIREM) releasing-replay $(SELECT) --scope full
	$(LIREM) releasing-report $(SELECT)

# Copy the built (or, with SOURCE=remodel, the remodelled) libraries to lib/ without a replay: the faults' builds
copy: venv
	$(LIREM) publish $(SELECT) $(if $(SOURCE),--source $(SOURCE))

# The refined tables of every cell do not fit CI's hour on 2 cores, so CI measures hdll dfrtp_1's constraint tables
# of the conditioned start and its delay and capacitance tables afresh, and takes its DC start, its pulse widths and
# the other cells from their committed measurements; make check models every committed library again. The replay
# measures the pulse widths afresh.
SAMPLE_ONLY := recovery removal delay capacitance
sample:
	$(MAKE) lib KITS="$(SAMPLE_KITS)" CRITERIA="$(SAMPLE_CRITERIA)" CELLS="$(SAMPLE_CELLS)" ONLY="$(SAMPLE_ONLY)" \
	    STARTS="$(SAMPLE_STARTS)" FILL=committed DEPENDENT=no

map: venv
	$(LIREM) map $(SELECT)

replay: venv
	$(LIREM) replay $(SELECT) $(if $(ONLY),--only $(ONLY)) $(if $(SCOPE),--scope $(SCOPE))

# CI replays the sample's cell at the full replay's points and every committed table at one point in its last
# interval, each point from the start that binds there
replay-sample: venv
	$(LIREM) replay $(SELECT) --kits $(SAMPLE_KITS) --cells $(SAMPLE_CELLS) --criteria $(SAMPLE_CRITERIA) --scope full --binding

# make check passes over the sample's cell there, because its replay-sample stage searches that cell in full
replay-one: venv
	$(LIREM) replay $(SELECT) --scope one $(if $(PASSED),--passed $(PASSED))

omitted: venv
	$(LIREM) omitted

# reports/dependent/: the contour of every selected cell and kit, at the kit's smallest transitions from both starts;
# reports/corner_case.md and .csv: every selected cell's recovery and removal met in one deck at the kit's grid
# points, from the committed libraries and the kit's tables. PARTS=contour or PARTS=corner runs one of the two.
dependent: kit
	@start=$$(date +%s); $(LIREM) dependent $(SELECT) $(if $(PARTS),--only $(PARTS)) && \
	echo "dependent: took $$(( $$(date +%s) - start )) s"

# CI's replay of the contour: one lag of every cell and kit, drawn from a fixed seed, its leads searched directly
contour: kit
	$(LIREM) contour-replay $(SELECT) --scope one

# CI's check of every committed releasing-level min_pulse_width table: at one transition in its last interval, two
# runs at the recorded placement, the library's width + 2 ps storing and - 2 ps not
releasing: kit
	$(LIREM) releasing-replay $(SELECT) --scope one

# reports/paths_tt.md: the reset synchroniser of each kit and the reset tree of hdll buffers driving hd flops,
# OpenSTA's recovery and removal slack at each capture flop with the kits' libraries and with Lirem's of each
# criterion, against the slack that ngspice finds; a check whose OpenSTA slack with Lirem's libraries lies more than
# 10% of the path delay from the simulated one fails. Each capture flop is searched in an ngspice session of its own,
# as many at once as there are cores.
PATHS ?= synchroniser tree
paths: kit
	$(LIREM) paths --kits $(KITS) --criteria $(CRITERIA) --fraction $(FRACTION) --only $(PATHS) -j $(if $(JOBS),$(JOBS),$$(nproc))

report: venv
	$(LIREM) report $(SELECT)

# reports/high_phase.md: hd dfrtp_1's conditioned boundary at active phases of 5 ns, 1 us and 10 us
phases: venv
	$(LIREM) phases $(SELECT)

# reports/kit_comparison.md: own minus kit at the kit's grid points, with histograms of each arc type by kit
compare: venv
	$(LIREM) compare $(SELECT)

# The test files run in as many processes as there are cores, each file whole in one of them, because most tests
# wait on one ngspice process at a time
test: venv
	$(PY) -m pytest -q -n $$(nproc) --dist loadfile

# The two criteria's runs go at once: each spends most of its time in the planted netlist fault, whose measurement
# is one table in one ngspice session, so that run after run they would leave a core idle. Each run's output is
# printed whole when both have ended, ending in its verdict line.
SIGNOFF_OUT := build/signoff-output
signoff:
	@mkdir -p $(SIGNOFF_OUT)
	@signoff run signoff/lirem.toml -D criterion=passfail > $(SIGNOFF_OUT)/passfail.txt 2>&1 & first=$$!; \
	signoff run signoff/lirem.toml -D criterion=pushout10 > $(SIGNOFF_OUT)/pushout10.txt 2>&1; second=$$?; \
	wait $$first; first=$$?; \
	echo "signoff run signoff/lirem.toml -D criterion=passfail (exit $$first)"; cat $(SIGNOFF_OUT)/passfail.txt; \
	echo "signoff run signoff/lirem.toml -D criterion=pushout10 (exit $$second)"; cat $(SIGNOFF_OUT)/pushout10.txt; \
	test $$first -eq 0 && test $$second -eq 0

# reports/signoff_tt.md from the last whole signoff run of the committed libraries (make signoff or make check)
signoff-report: venv
	$(LIREM) signoff-report $(SELECT)

# make check judges the committed libraries against a fresh build of the sample
built:
	@for library in $(SAMPLE); do test -f $$library || { echo "make check: $$library is missing: run make lib first"; exit 1; }; done

# Each stage of make check prints its elapsed time; the first failure stops it
CHECK_STAGES := remodel test map omitted replay-sample replay-one contour releasing paths signoff
check: built
	@for stage in $(CHECK_STAGES); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage PASSED="$(SAMPLE_KITS)/$(SAMPLE_CELLS)" || { echo "check: $$stage FAILED after $$(( $$(date +%s) - start )) s"; exit 1; }; \
	    echo "check: $$stage took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
