# The CI sample from extraction to sign-off. `make` runs it all; `make test` runs the unit tests.
PYTHON ?= python3
CONFIG := signoff/drive_couple.toml
CELLS = $(shell $(PYTHON) -m drive_couple cells)
LIBS = $(wildcard build/lib/drive_couple__*.lib)
STEP := $(PYTHON) -m drive_couple.steps

.PHONY: all extract characterize liberty check pending signoff report sample test clean

all: signoff report

extract:
	$(STEP) extract -- signoff extract $(CONFIG) $(CELLS)

characterize: extract
	$(STEP) characterize -- $(PYTHON) -m drive_couple characterize

liberty: characterize
	$(STEP) liberty -- $(PYTHON) -m drive_couple liberty

check: liberty
	$(STEP) map -- sh -c '$(PYTHON) -m drive_couple.checks map build/lib/drive_couple__*.lib'
	$(STEP) sta -- sh -c '$(PYTHON) -m drive_couple.checks sta build/lib/drive_couple__*.lib'

pending:
	$(PYTHON) -m drive_couple.pending signoff/pending

signoff: check pending
	$(STEP) signoff -- signoff run $(CONFIG)

report:
	$(PYTHON) -m drive_couple report --out reports/ci_sample.md

# Renews the committed sample from the last build
sample:
	cp build/lib/drive_couple__tt_025C_1v80.lib lib/

test:
	$(STEP) tests -- $(PYTHON) -m pytest -q

clean:
	rm -rf build
