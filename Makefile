# ======================================================================
# Makefile   build, tests and sign-off of atitune
# ======================================================================

PYTHON  ?= $(CURDIR)/.venv/bin/python
ATITUNE  = PYTHONPATH=$(CURDIR) $(PYTHON) -m atitune.cli
SIZING   = sizing/pd12t.toml
SOURCES  = $(wildcard atitune/*.py atitune/layout/*.py templates/*.j2) $(SIZING)
NETLISTS = build/cells/pd12t.spice build/cells/pd12t_params.spice \
           build/cells/pd12t_pair.spice build/cells/pd12t_pair_params.spice \
           build/cells/pd12t_array2x2.spice
LAYOUTS  = build/gds/pd12t.gds build/gds/pd12t_pair.gds build/gds/pd12t_array2x2.gds

.PHONY: all build cells unit signoff pending test clean

all: build signoff

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------

build: $(NETLISTS) $(LAYOUTS)

build/cells/pd12t.spice: $(SOURCES)
	$(ATITUNE) netlist --sizing $(SIZING) --out $@

build/cells/pd12t_params.spice: $(SOURCES)
	$(ATITUNE) netlist --sizing $(SIZING) --params --out $@

build/cells/pd12t_pair.spice: $(SOURCES)
	$(ATITUNE) netlist --cell pd12t_pair --sizing $(SIZING) --out $@

build/cells/pd12t_pair_params.spice: $(SOURCES)
	$(ATITUNE) netlist --cell pd12t_pair --sizing $(SIZING) --params --out $@

build/cells/pd12t_array2x2.spice: $(SOURCES)
	$(ATITUNE) netlist --cell pd12t_array2x2 --out $@

build/gds/%.gds: $(SOURCES)
	$(ATITUNE) layout --cell $* --sizing $(SIZING) --out $@

# Committed netlists, rendered after a change of sizing or template
cells: build/cells/pd12t.spice build/cells/pd12t_pair.spice build/cells/pd12t_array2x2.spice
	cp build/cells/pd12t.spice build/cells/pd12t_pair.spice build/cells/pd12t_array2x2.spice cells/

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

# One pytest worker per core, each test with its own run folder
unit:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q -n auto

signoff: build
	signoff run signoff/pd12t.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Each stage prints its wall time, so a slow stage shows in the CI log.
# The unit tests run after the build, because the read bitline test
# takes its capacitance from the extracted cell.
test:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory build || exit 1; \
	now=$$(date +%s); echo "stage build: $$((now - start)) s"; start=$$now; \
	$(MAKE) --no-print-directory unit || exit 1; \
	now=$$(date +%s); echo "stage unit: $$((now - start)) s"; start=$$now; \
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
