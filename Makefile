# ==============================================================================
# Makefile
# Build the primitives and run the project's checks
# ==============================================================================

PYTHON          ?= python3
SIGNOFF_CONFIGS  = signoff/primitives.toml
PENDING          = echo; echo "== open items (signoff/pending) =="; cat signoff/pending

.PHONY: all install build schematic schematic-page unit signoff signoff-runs report-tests check

all: install build schematic

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'

build:
	$(PYTHON) -m aubra.build

# lna's sp, noise and p1db benches on its schematic at tt, printed
schematic: build
	$(PYTHON) -m aubra.blocks.schematic

# every bench of lna at three corners, written to doc/lna/schematic.md
schematic-page: build
	$(PYTHON) -m aubra.blocks.schematic --write

unit:
	$(PYTHON) -m pytest -m "not reports" tests

# Run every configuration even after a failure, so each report is written
signoff-runs:
	@status=0; for c in $(SIGNOFF_CONFIGS); do signoff run $$c || status=1; done; exit $$status

# Print the open items from a trap, so a failed stage still shows them
signoff:
	@trap '$(PENDING)' EXIT; $(MAKE) --no-print-directory build && $(MAKE) --no-print-directory signoff-runs

report-tests:
	$(PYTHON) -m pytest -m reports tests

check:
	@trap '$(PENDING)' EXIT; status=0; \
	$(MAKE) --no-print-directory install build || exit 1; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff-runs || status=1; \
	$(MAKE) --no-print-directory report-tests || status=1; \
	exit $$status
