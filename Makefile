CONFIG := signoff/sawrx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := sawrx_pair sawrx_bias
BENCHES := $(shell $(PYTHON) -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("$(CONFIG)", "rb")).get("bench", [])))')
TYPICAL := $(addprefix sim-,$(BENCHES))

.PHONY: all sim check test signoff stimulus layout rules picture $(TYPICAL)

all: check

# TYPICAL CORNER
# Each bench keeps its exit status, so one failure lets the others run, and sim fails once all are printed.
sim: $(TYPICAL)
	@test -n "$(BENCHES)" || { echo "error: no [[bench]] found in $(CONFIG)" >&2; exit 1; }
	@failed=""; for bench in $(BENCHES); do \
		cat build/sim/$$bench.txt 2>/dev/null || echo "$$bench: no output"; \
		status=$$(cat build/sim/$$bench.status 2>/dev/null); \
		[ "$$status" = 0 ] || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "FAILED at tt (a run failed or a row was missed):$$failed"; exit 1; fi; \
	echo "Every bench ran at tt and met its rows: $(BENCHES)"

# The flow bench runs its own make, which must not join this one's jobs: under make -j 2 the flow stopped
# with no rule for its floorplan constraints. It takes NUM_CORES, so it is held to one core like the rest.
$(TYPICAL): sim-%: stimulus layout model
	@mkdir -p build/sim
	@rm -f build/sim/$*.status
	MAKEFLAGS= MAKELEVEL= NUM_CORES=1 signoff sim $(CONFIG) $* --corner tt --samples 0 --out build/sim/$* -j 1 > build/sim/$*.txt 2>&1; \
		echo $$? > build/sim/$*.status

# GENERATED STIMULUS
stimulus: bench/prbs5.sp bench/hysnoise_pattern.sp

bench/prbs5.sp: sawrx_meas/prbs.py
	$(PYTHON) -m sawrx_meas.prbs --pwl $@

bench/hysnoise_pattern.sp: sawrx_meas/edges.py
	$(PYTHON) -m sawrx_meas.edges --pwl $@

# LAYOUT
layout: $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

build/layout/%.gds: layout/draw.py $(wildcard layout/*.py)
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/draw.py $* $@

rules: layout
	$(PYTHON_EXE) layout/rules.py $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

picture: $(addprefix doc/img/,$(addsuffix .png,$(DRAWN)))

doc/img/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# SWEEPS OUTSIDE CI
CROSSINGS := startup loopgain gm tpd wake pdcurrent
SWEEP_CORES ?= 2
SWEEP_OUT ?= build/sweeps

.PHONY: crossings mismatch

crossings: layout
	@mkdir -p $(SWEEP_OUT)
	signoff sim sweeps/crossings.toml $(CROSSINGS) --out $(SWEEP_OUT)/crossings -j $(SWEEP_CORES) > $(SWEEP_OUT)/crossings.txt; \
		status=$$?; cat $(SWEEP_OUT)/crossings.txt; exit $$status

mismatch: layout
	@mkdir -p $(SWEEP_OUT)
	signoff sim sweeps/mismatch.toml tpd dcd swing --out $(SWEEP_OUT)/mismatch -j $(SWEEP_CORES) > $(SWEEP_OUT)/mismatch.txt; \
		status=$$?; cat $(SWEEP_OUT)/mismatch.txt; exit $$status

# MODEL
.PHONY: model agreement

model: build/model/sawrx.osdi bench/model/prbs7.sp

build/model/sawrx.osdi: model/sawrx.va
	@mkdir -p build/model
	openvaf $< -o $@

bench/model/prbs7.sp: sawrx_meas/eye.py
	$(PYTHON) -m sawrx_meas.eye --pwl $@

# The corners' tables are joined only after every corner has run.
agreement: layout model bench/model/prbs7.sp
	@mkdir -p build/agreement
	signoff sim sweeps/agreement.toml agreement --out build/agreement/runs -j $(SWEEP_CORES) > build/agreement/agreement.txt; \
		status=$$?; cat build/agreement/agreement.txt; [ $$status -eq 0 ] || exit $$status; \
		$(PYTHON) -m sawrx_meas.model --merge build/agreement/runs build/agreement

# MODES
.PHONY: modes

# The corners' tables are joined only after every corner has run.
modes: layout
	@mkdir -p build/modes
	signoff sim sweeps/modes.toml hys_transfer diff_overdrive --out build/modes/runs -j $(SWEEP_CORES) > build/modes/modes.txt; \
		status=$$?; cat build/modes/modes.txt; [ $$status -eq 0 ] || exit $$status; \
		$(PYTHON) -m sawrx_meas.modes merge build/modes/runs build/modes

# LOGIC AND FLOW
.PHONY: logic flow

logic:
	signoff sim $(CONFIG) logic --out build/sim/logic -j 1

flow:
	MAKEFLAGS= MAKELEVEL= signoff sim $(CONFIG) flow --out build/sim/flow -j 1

# DATASHEET
PLOT_PYTHON ?= python3
AGREEMENT ?= build/agreement
RUN_LABEL ?= the signoff run in $(RUN)
AGREEMENT_LABEL ?= the agreement run in $(AGREEMENT)
MODES ?= build/modes
MODES_LABEL ?= the modes run in $(MODES)

.PHONY: datasheet

datasheet:
	@test -n "$(RUN)" || { echo "error: give RUN=FOLDER, the folder that holds sawrx/, sawrx_pair/ and sawrx_bias/ of a finished signoff run" >&2; exit 1; }
	$(PLOT_PYTHON) doc/datasheet.py --run $(RUN) --label "$(RUN_LABEL)" --agreement $(AGREEMENT) --agreement-label "$(AGREEMENT_LABEL)" \
		--modes $(MODES) --modes-label "$(MODES_LABEL)"

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

signoff: stimulus layout model
	@echo "Open items (signoff/pending):"
	@rows=$$(grep -v '^#' signoff/pending; test $$? -le 1) || exit 1; echo "$${rows:-none}"
	@status=0; for config in $(CONFIGS); do MAKEFLAGS= MAKELEVEL= signoff run $$config || status=1; done; exit $$status

check: test rules signoff
