# elmwood-gate

PYTHON ?= python3
JOBS ?= $(shell nproc)
SIM := build/sim
LONG := build/long
RANGE := build/range
RANGE_RUN ?= range
RANGE_CORNERS := typical slow fast slow_passives_low fast_passives_high typical_passives_high \
                 typical_passives_low
FINE ?= build/fine
CROSSINGS := build/crossings
CROSSINGS_RUN ?= crossings
CROSSINGS_JOBS ?= $(shell if [ $(JOBS) -lt 4 ]; then echo $(JOBS); else echo 4; fi)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
space := $(subst ,, )
comma := ,

.PHONY: all deps sim sim-model sim-loop plots loop-long loop-fine loop-fine-step loop-fine-quarter \
        duty runt range crossings logic rtl-tables test check pending clean

all: check

# install the Python packages that the benches, tests and plots import
deps: build/.deps
build/.deps: requirements.txt
	@echo "deps: installing $$(tr '\n' ' ' < requirements.txt)"
	@for tool in ngspice signoff iverilog vvp verilator; do command -v $$tool >/dev/null || { echo "deps: $$tool is missing"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# the loop bench at the typical corner and the model bench at slow, where the jitter and
# ratio-change rows bind, then their plots
# signoff sim exits non-zero on a missed row, so the verdicts are printed and only a failed
# simulation stops the target.
sim: deps
	$(MAKE) --no-print-directory -j2 sim-model sim-loop
	@$(PYTHON) scripts/bench_status.py $(SIM)/model/spec/model/slow $(SIM)/loop/spec/loop/typical
	$(MAKE) --no-print-directory plots

sim-model:
	-signoff sim signoff/elmwood.toml model --corner slow --out $(SIM)/model

sim-loop:
	-signoff sim signoff/elmwood.toml loop --corner typical --out $(SIM)/loop

plots: deps
	$(PYTHON) scripts/plots.py $(SIM)/model/spec/model/slow $(SIM)/loop/spec/loop/typical doc/plots

# the first loop's whole-transistor run, 1.5 us after a 1 ns step, at the typical corner
loop-long: deps
	-signoff sim benches/loop_long.toml loop --corner typical --out $(LONG)
	@$(PYTHON) scripts/bench_status.py $(LONG)/spec/loop/typical

# the loop bench at slow beside the same bench with the alignment, settling and transistor runs
# at a quarter of their step, and the offsets of the two compared; about 15 and 40 minutes of CPU
loop-fine: deps
	$(MAKE) --no-print-directory -j2 loop-fine-step loop-fine-quarter
	@$(PYTHON) scripts/bench_status.py $(FINE)/step/spec/loop/slow $(FINE)/quarter/spec/loop/slow
	$(PYTHON) scripts/step_compare.py $(FINE)/step/spec/loop/slow $(FINE)/quarter/spec/loop/slow

loop-fine-step:
	-signoff sim signoff/elmwood.toml loop --corner slow --out $(FINE)/step

loop-fine-quarter:
	-signoff sim benches/loop_fine.toml loop --corner slow --out $(FINE)/quarter

# the tile's duty under mismatch (16 samples) and its runt check, at the slow corner, each
# bench calibrating its own codes
duty: deps
	-signoff sim signoff/elmwood.toml duty --corner slow --samples 16 --out build/duty

runt: deps
	-signoff sim signoff/elmwood.toml runt --corner slow --samples 0 --out build/runt
	@$(PYTHON) scripts/bench_status.py build/runt/spec/runt/slow

# the range bench at every point of the range: each process with its own and the opposite
# resistors and capacitors, at both supplies and both ends of the temperature range, then the
# datasheet's table of it (name the run with RANGE_RUN=...)
range: deps
	-signoff sim benches/range.toml range --corner $(subst $(space),$(comma),$(strip $(RANGE_CORNERS))) \
	  --at vdd=1.71,1.89 --at temp=-40,125 -j $(JOBS) --out $(RANGE)
	$(PYTHON) scripts/range_table.py $(RANGE) $(RANGE_RUN) doc/range.rst

# each block's shortest bench once at the four crossings of the kit, one run folder each, then
# the table of what works there (name the run with CROSSINGS_RUN=...)
# A block that misses its figure is a failed cell of the table, so only a failed simulation or
# an unreadable log stops the target. At most four ngspice runs go at once.
crossings: deps
	$(PYTHON) scripts/crossings.py --jobs $(CROSSINGS_JOBS) --out $(CROSSINGS) --run $(CROSSINGS_RUN) \
	  --table doc/crossings.rst

# the logic bench around the model and the reset test, on Icarus
logic: deps
	$(PYTHON) tb/run.py

# the GAIN rule's table in the logic, from the model's rule
rtl-tables:
	$(PYTHON) scripts/gain_table.py

test: deps
	$(PYTHON) -m pytest -q tests

# tests, then every sign-off configuration, then the open items, and last each
# configuration's verdict again, so that the final line is signoff's own
check: test
	@mkdir -p build/check; status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "check: signoff run $$config"; \
	  log=build/check/$$(basename $$config .toml).log; \
	  { signoff run $$config -j $(JOBS) || echo $$? > $$log.status; } 2>&1 | tee $$log; \
	  if [ -e $$log.status ]; then status=1; rm -f $$log.status; fi; \
	done; \
	$(MAKE) --no-print-directory pending; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "check: verdict of $$config:"; \
	  tail -n 1 build/check/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
