# The CI sample from extraction to sign-off. `make` runs it all; `make test` runs the unit tests.
PYTHON ?= python3
CONFIG := signoff/drive_couple.toml
STEP := $(PYTHON) -m drive_couple.steps
INSTALLED := build/.installed

.PHONY: all extract characterize liberty check wires pending signoff report sample test clean

all: signoff report

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

extract: $(INSTALLED)
	$(STEP) extract -- sh -c 'signoff extract $(CONFIG) $$($(PYTHON) -m drive_couple cells)'

characterize: extract
	$(STEP) characterize -- $(PYTHON) -m drive_couple characterize

liberty: characterize
	$(STEP) liberty -- $(PYTHON) -m drive_couple liberty

check: liberty
	$(STEP) map -- sh -c '$(PYTHON) -m drive_couple.checks map build/lib/drive_couple__*.lib'
	$(STEP) sta -- sh -c '$(PYTHON) -m drive_couple.checks sta build/lib/drive_couple__*.lib'

# Magic extracts the line pairs once, and the wires bench reads their table at every corner
wires: $(INSTALLED)
	$(STEP) wires -- $(PYTHON) -m drive_couple wires

pending: $(INSTALLED)
	$(PYTHON) -m drive_couple.pending signoff/pending

signoff: check wires pending
	$(STEP) signoff -- signoff run $(CONFIG)

report:
	$(PYTHON) -m drive_couple report --out reports/ci_sample.md --wires-out reports/wires.md

# Renews the committed sample from the last build
sample:
	cp build/lib/drive_couple__tt_025C_1v80.lib lib/

test: $(INSTALLED)
	$(STEP) tests -- $(PYTHON) -m pytest -q

clean:
	rm -rf build
