# elmwood-gate

PYTHON ?= python3
JOBS ?= $(shell nproc)
SIM := build/sim
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps sim plots test check signoff pending clean

all: check

# install the Python packages that the benches, tests and plots import
deps: build/.deps
build/.deps: requirements.txt
	@echo "deps: installing $$(tr '\n' ' ' < requirements.txt)"
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "deps: $$tool is missing"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# loop at the typical corner, then its plots
sim: deps
	signoff sim signoff/elmwood.toml loop --corner typical --out $(SIM)
	$(MAKE) plots

plots: deps
	$(PYTHON) scripts/plots.py $(SIM)/spec/loop/typical doc/plots

test: deps
	$(PYTHON) -m pytest -q tests

# tests, then every sign-off configuration, then the open items
check: test
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "check: signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
