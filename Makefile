# The CI sample from extraction to sign-off. `make` runs it all; `make test` runs the unit tests.
PYTHON ?= python3
CONFIG := signoff/drive_couple.toml
STEP := $(PYTHON) -m drive_couple.steps
INSTALLED := build/.installed

.PHONY: all extract characterize liberty check wires pending signoff references report sample test clean \
	fault-nmos-length noise-indexes receivers \
	release release-extract release-characterize release-liberty release-check release-indexes

all: signoff references report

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

# Magic extracts the line pairs and the paths' isolated lines once, and the benches read
# their tables at every corner
wires: $(INSTALLED)
	$(STEP) wires -- $(PYTHON) -m drive_couple wires

pending: $(INSTALLED)
	$(PYTHON) -m drive_couple.pending signoff/pending

signoff: check wires pending
	$(STEP) signoff -- signoff run $(CONFIG)

# The crosstalk bench's second references at 25 C: the exhaustive 1 ps skew sweep
# against the search, 5 ps sweeps over the other three searches' windows, and the
# glitch against a single pole. A miss fails make.
references: check wires
	$(STEP) references -- $(PYTHON) -m drive_couple.crosstalk.references

# The build of the NMOS-length fault in signoff's copy of the project: a21oi_2
# characterized again at 25 C, with the other corners' tables kept, and the
# libraries written anew
fault-nmos-length:
	$(PYTHON) -m drive_couple characterize --only-cell sky130_fd_sc_hd__a21oi_2 --only-corner tt_025C_1v80
	$(PYTHON) -m drive_couple liberty

# RECEIVER NOISE
# Not in CI yet: doc/receivers.rst gives the reason. make noise-indexes refines the noise
# tables of the receiver pins of config/receivers.toml on the noise grid of
# config/noise.toml at every corner and writes their indexes to config/noise_indexes.toml.
# make receivers characterizes them on those indexes, writes their libraries and plays
# them back in ngspice at every corner, and writes reports/receivers.md.
RECEIVERS := config/receivers.toml
RECEIVERS_DIR := build/receivers
RECEIVERS_STEP := $(PYTHON) -m drive_couple.steps --ledger $(RECEIVERS_DIR)/steps.json
RECEIVER_CORNERS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('$(RECEIVERS)', 'rb'))['corners']))")

noise-indexes: extract
	$(RECEIVERS_STEP) noise-indexes -- $(PYTHON) -m drive_couple noise-indexes --sample $(RECEIVERS) --out $(RECEIVERS_DIR)/noise

receivers: extract
	$(RECEIVERS_STEP) characterize -- $(PYTHON) -m drive_couple characterize --sample $(RECEIVERS) \
		--out $(RECEIVERS_DIR)/cells
	$(RECEIVERS_STEP) liberty -- $(PYTHON) -m drive_couple liberty --sample $(RECEIVERS) \
		--cells-dir $(RECEIVERS_DIR)/cells --out $(RECEIVERS_DIR)/lib
	$(RECEIVERS_STEP) bench -- sh -c 'for corner in $(RECEIVER_CORNERS); do $(PYTHON) -m drive_couple.receivers.bench \
		--corner $$corner --liberty $(RECEIVERS_DIR)/lib/drive_couple__$$corner.lib \
		--cells-dir $(RECEIVERS_DIR)/cells --out $(RECEIVERS_DIR)/bench/$$corner || exit 1; done'
	$(PYTHON) -m drive_couple.receivers.report --out reports/receivers.md --sample $(RECEIVERS) --bench-dir $(RECEIVERS_DIR)/bench \
		--cells-dir $(RECEIVERS_DIR)/cells

report:
	$(PYTHON) -m drive_couple report --out reports/ci_sample.md --wires-out reports/wires.md --integrator-out reports/integrator.md \
		--crosstalk-out reports/crosstalk.md --paths-out reports/paths.md --matrix-out reports/matrix.md \
		--analytic-out reports/analytic.md

# THE RELEASE
# The nine cells at the five corners, refined between grid points. It writes the
# refined indexes to config/indexes.toml, which CI characterizes the sample on,
# and fails when a committed index lacked points that the release needs.
RELEASE := signoff/drive_couple_release.toml
RELEASE_STEP := $(PYTHON) -m drive_couple.steps --ledger build/release/steps.json

release-extract: $(INSTALLED)
	$(RELEASE_STEP) extract -- sh -c 'signoff extract $(RELEASE) $$($(PYTHON) -m drive_couple cells --sample config/release.toml) --to build/release/extracted'

# The characterization is the costly part (122 minutes on 7 workers in the first
# release run, reports/release.md), so it is a file target:
# a later make release after a change to the pending list starts from its results.
release-characterize: build/release/cells/run.json

build/release/cells/run.json: config/release.toml config/cells.toml
	$(MAKE) release-extract
	$(RELEASE_STEP) characterize -- $(PYTHON) -m drive_couple characterize --sample config/release.toml --extracted build/release/extracted --out build/release/cells

release-liberty: release-characterize
	$(RELEASE_STEP) liberty -- $(PYTHON) -m drive_couple liberty --sample config/release.toml --cells-dir build/release/cells --out build/release/lib

release-check: release-liberty
	$(RELEASE_STEP) map -- sh -c '$(PYTHON) -m drive_couple.checks map build/release/lib/drive_couple__*.lib'
	$(RELEASE_STEP) sta -- sh -c '$(PYTHON) -m drive_couple.checks sta build/release/lib/drive_couple__*.lib'

release-indexes: release-characterize
	$(RELEASE_STEP) indexes -- $(PYTHON) -m drive_couple indexes --release config/release.toml --cells-dir build/release/cells --out config/indexes.toml

# The benches read the wires stage's tables, as CI's do
release: release-check release-indexes wires pending
	$(RELEASE_STEP) signoff -- signoff run $(RELEASE)
	$(PYTHON) -m drive_couple report --release --out reports/release.md

# Renews the committed sample from the last build
sample:
	cp build/lib/drive_couple__tt_025C_1v80.lib lib/

test: $(INSTALLED)
	$(STEP) tests -- $(PYTHON) -m pytest -q

clean:
	rm -rf build
