CONFIG := signoff/sawrx.toml
PYTHON ?= python3
BENCHES := tpd dcd dcd800 offset gm func wake pdcurrent power loopgain startup
TYPICAL := $(addprefix sim-,$(BENCHES))

.PHONY: all sim check test signoff stimulus $(TYPICAL)

all: check

# TYPICAL CORNER
sim: $(TYPICAL)
	@cat $(foreach bench,$(BENCHES),build/sim/$(bench).txt)

$(TYPICAL): sim-%: stimulus
	@mkdir -p build/sim
	signoff sim $(CONFIG) $* --corner tt --samples 0 --out build/sim/$* -j 1 > build/sim/$*.txt \
		|| echo "$*: a row was missed or a run failed" >> build/sim/$*.txt

# GENERATED STIMULUS
stimulus: bench/prbs5.sp

bench/prbs5.sp: sawrx_meas/prbs.py
	$(PYTHON) -m sawrx_meas.prbs --pwl $@

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

signoff: stimulus
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending
	signoff run $(CONFIG)

check: test signoff
