CONFIG := signoff/sawrx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := sawrx_pair sawrx_bias
BENCHES := tpd dcd dcd800 offset gm func wake pdcurrent power vrefkick loopgain startup kick model eye
TYPICAL := $(addprefix sim-,$(BENCHES))

.PHONY: all sim check test signoff stimulus layout rules picture $(TYPICAL)

all: check

# TYPICAL CORNER
sim: $(TYPICAL)
	@cat $(foreach bench,$(BENCHES),build/sim/$(bench).txt)

$(TYPICAL): sim-%: stimulus model
	@mkdir -p build/sim
	signoff sim $(CONFIG) $* --corner tt --samples 0 --out build/sim/$* -j 1 > build/sim/$*.txt \
		|| echo "$*: a row was missed or a run failed" >> build/sim/$*.txt

# GENERATED STIMULUS
stimulus: bench/prbs5.sp

bench/prbs5.sp: sawrx_meas/prbs.py
	$(PYTHON) -m sawrx_meas.prbs --pwl $@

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

# LOGIC AND FLOW
.PHONY: logic flow

logic:
	signoff sim $(CONFIG) logic --out build/sim/logic -j 1

flow:
	signoff sim $(CONFIG) flow --out build/sim/flow -j 1

# DATASHEET
PLOT_PYTHON ?= python3
AGREEMENT ?= build/agreement
RUN_LABEL ?= the signoff run in $(RUN)
AGREEMENT_LABEL ?= the agreement run in $(AGREEMENT)

.PHONY: datasheet

datasheet:
	@test -n "$(RUN)" || { echo "error: give RUN=FOLDER, the folder that holds sawrx/, sawrx_pair/ and sawrx_bias/ of a finished signoff run" >&2; exit 1; }
	$(PLOT_PYTHON) doc/datasheet.py --run $(RUN) --label "$(RUN_LABEL)" --agreement $(AGREEMENT) --agreement-label "$(AGREEMENT_LABEL)"

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

signoff: stimulus layout model
	@echo "Open items (signoff/pending):"
	@rows=$$(grep -v '^#' signoff/pending; test $$? -le 1) || exit 1; echo "$${rows:-none}"
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test rules signoff
