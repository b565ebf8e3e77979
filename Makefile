# ==============================================================================
# Makefile  Targets of the stage-one MDAC
# ==============================================================================
CONFIG  := signoff/stage1.toml
PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt

.PHONY: setup stage sine test signoff bench gmid switches layout plots dec dec-flow crossings pending clean

# fresh machine
setup:
	bash .ci/install

# main job: the whole stage at one corner, residue error and codes
stage:
	$(SIGNOFF) sim $(CONFIG) stage --corner $(CORNER) --samples 0
	$(PYTHON) -m crossboost.residue --table build/signoff/stage1.sim.stage/spec/stage/$(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# the whole stage on a -1 dBFS sine, CYCLES periods in 32 conversions
CYCLES ?= 15
sine:
	$(SIGNOFF) sim benches/crossings.toml sine --corner $(CORNER) --at cycles=$(CYCLES) --samples 0
	$(PYTHON) -m crossboost.sine --table build/signoff/crossings.sim.sine/spec/sine/$(CORNER)_cycles_$(CYCLES).0

# one bench at one corner, e.g. make bench BENCH=amp_dc CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

gmid:
	$(PYTHON) -m crossboost.gmid sweep --corner $(CORNER)

switches:
	$(PYTHON) -m crossboost.switches

# drawn core: build/gds/core.gds and the plot doc/core_layout.png
layout:
	$(PYTHON) layout/core.py

# datasheet curves from a sign-off run folder, LABEL naming its commit
RUN   ?= build/signoff/stage1
LABEL ?=
plots:
	$(PYTHON) -m crossboost.plots --run $(RUN) $(if $(LABEL),--label "$(LABEL)")

# error correction: Icarus testbench and reset test, then the stock flow
dec:
	$(SIGNOFF) sim $(CONFIG) dec_sim

dec-flow:
	$(SIGNOFF) sim $(CONFIG) dec_flow

# ------------------------------------------------------------------------------
# Crossing corners
# ------------------------------------------------------------------------------
# Each bench runs once a crossing, JOBS at a time, and every run keeps its log,
# CPU time and record in build/crossings/BENCH/CORNER. STAGE_CROSSINGS can
# narrow the corners of the stage and sine benches, because one stage run costs
# about 9 CPU-minutes and the sine bench runs twice (near 1 MHz and Nyquist).
CROSS_CONFIG    := benches/crossings.toml
CROSSINGS       ?= ss_hot_low ff_hot_low ff_cold_high sf_cold sf_hot fs_cold fs_hot ss_cold_rclow ff_hot_rchigh
STAGE_CROSSINGS ?= $(CROSSINGS)
BENCHES         ?= stage sine amp_dc amp_loop noise comparators track
JOBS            ?= 2

crossings:
	@commit=$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo -dirty); \
	for bench in $(BENCHES); do \
	  corners="$(CROSSINGS)"; case $$bench in stage|sine) corners="$(STAGE_CROSSINGS)";; esac; \
	  for corner in $$corners; do echo $$bench $$corner; done; \
	done | xargs -r -P $(JOBS) -n 2 sh -c ' \
	  dir=build/crossings/$$0/$$1; rm -rf $$dir; mkdir -p $$dir; \
	  command="$(SIGNOFF) sim $(CROSS_CONFIG) $$0 --corner $$1 --samples 0 -j 1 --out $$dir/signoff"; \
	  echo "$$command"; \
	  /usr/bin/time -f "%U %S" -o $$dir/cpu.txt $$command > $$dir/sim.log 2>&1; status=$$?; \
	  printf "bench   = %s\ncorner  = %s\ncommand = %s\ncommit  = %s\nexit    = %s\n" \
	    $$0 $$1 "$$command" '"$$commit"' $$status > $$dir/run.txt'
	$(PYTHON) -m crossboost.crossings --config $(CROSS_CONFIG) --limits signoff/stage1.limits.toml --limits signoff/stage1.toml \
	  --limits $(CROSS_CONFIG) \
	  --output doc/crossings.rst build/crossings

pending:
	@cat signoff/pending

clean:
	rm -rf build
