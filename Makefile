# ======================================================================
# Makefile   build, tests and sign-off of atitune
# ======================================================================

PYTHON  ?= $(CURDIR)/.venv/bin/python
ATITUNE  = PYTHONPATH=$(CURDIR) $(PYTHON) -m atitune.cli
SIZING   = sizing/pd12t.toml
SOURCES  = $(wildcard atitune/*.py atitune/layout/*.py) templates/pd12t.spice.j2 $(SIZING)

.PHONY: all build cells unit signoff pending test clean

all: build signoff

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------

build: build/cells/pd12t.spice build/cells/pd12t_params.spice build/gds/pd12t.gds

build/cells/pd12t.spice: $(SOURCES)
	$(ATITUNE) netlist --sizing $(SIZING) --out $@

build/cells/pd12t_params.spice: $(SOURCES)
	$(ATITUNE) netlist --sizing $(SIZING) --params --out $@

build/gds/pd12t.gds: $(SOURCES)
	$(ATITUNE) layout --sizing $(SIZING) --out $@

# Committed netlist, rendered after a change of sizing or template
cells: build/cells/pd12t.spice
	cp build/cells/pd12t.spice cells/pd12t.spice

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

unit:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/pd12t.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Each stage prints its wall time, so a slow stage shows in the CI log
test:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory unit || exit 1; \
	now=$$(date +%s); echo "stage unit: $$((now - start)) s"; start=$$now; \
	$(MAKE) --no-print-directory build || exit 1; \
	now=$$(date +%s); echo "stage build: $$((now - start)) s"; start=$$now; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	now=$$(date +%s); echo "stage signoff: $$((now - start)) s"; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------

.PHONY: setup
setup:
	test -x .venv/bin/python || python3 -m venv .venv
	.venv/bin/pip install -q -e .
