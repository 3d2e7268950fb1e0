# Aubra: build the primitives and run the project's checks.
#   make         install, build every reference cell's layout and netlist, print their sizes
#   make check   install, build, unit tests, the sign-off stage, then the tests that read its reports;
#                prints signoff/pending however it ends, and exits non-zero on any failure
#   make signoff the sign-off stage alone (build, then every signoff run), pending printed at the end

PYTHON ?= python3
SIGNOFF_CONFIGS = signoff/primitives.toml
PENDING = echo; echo "== open items (signoff/pending) =="; cat signoff/pending

.PHONY: all install build unit signoff signoff-runs report-tests check

all: install build

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'

build:
	$(PYTHON) -m aubra.build

unit:
	$(PYTHON) -m pytest -m "not reports" tests

# Every configuration runs even when one fails; signoff's FAIL or ERROR fails the stage.
signoff-runs:
	@status=0; for c in $(SIGNOFF_CONFIGS); do signoff run $$c || status=1; done; exit $$status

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
