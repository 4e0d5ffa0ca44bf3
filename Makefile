# withhold-primitives. The main job is `make` (layouts, sign-off, datasheets); CI runs `make test`.
# signoff is a tool of the machine (/opt/signoff), not of this repository: only a last line
# SIGNOFF PASS is signed off; `make test` also accepts SIGNOFF OPEN for items in signoff/pending.

PYTHON  ?= python3
# Cells drawn by python3 -m withhold.layout CELL into build/mag/CELL.mag and build/gds/CELL.gds.
CELLS   := dp_n dp_p
# Sign-off configurations, signoff/NAME.toml; each run logs to build/logs/signoff-NAME.log.
CONFIGS := primitives ota sh_pair
LOGS    := $(CONFIGS:%=build/logs/signoff-%.log)

# signoff spreads each run over the cores itself; the steps below depend on each other's files.
.NOTPARALLEL:
.PHONY: all setup layout signoff datasheet pytest test clean

all: setup layout signoff datasheet

# The packages the project imports (pyproject.toml's dependencies and its test extra), once per
# change of pyproject.toml. The project itself is not installed: `python3 -m withhold.X` from the
# root, and pytest (pythonpath "."), import it from the tree, so a fault's copy runs its own code
# and no build backend is fetched.
setup: build/setup.stamp
build/setup.stamp: pyproject.toml
	$(PYTHON) -m pip install $$($(PYTHON) -m withhold.requirements pyproject.toml)
	@mkdir -p $(@D) && touch $@

layout:
	@for cell in $(CELLS); do \
	  echo "$(PYTHON) -m withhold.layout $$cell"; \
	  $(PYTHON) -m withhold.layout $$cell || exit 1; \
	done

# Every configuration runs, even after one fails, so that each log is fresh; then the gate
# reads the three verdicts and prints signoff/pending.
signoff: layout
	@command -v signoff >/dev/null || { echo "make: signoff is not on PATH; it is a tool of the machine, not of this repository (see README.md)"; exit 1; }
	@mkdir -p build/logs && rm -f $(LOGS)
	@# The tree the runs are made on, for the datasheets to name (a checkout without git fails here).
	commit=$$(git rev-parse --short=12 HEAD) && dirty=$$(git diff --quiet HEAD -- || echo -dirty) && \
	  echo "$$commit$$dirty" > build/logs/tree.txt
	@for config in $(CONFIGS); do \
	  echo "signoff run -v signoff/$$config.toml > build/logs/signoff-$$config.log"; \
	  signoff run -v signoff/$$config.toml > build/logs/signoff-$$config.log 2>&1; \
	  tail -n 1 build/logs/signoff-$$config.log; \
	done
	$(PYTHON) -m withhold.verdict --pending signoff/pending $(LOGS)

datasheet:
	$(PYTHON) -m withhold.datasheet build/signoff/primitives --log build/logs/signoff-primitives.log \
	  --title Primitives --config signoff/primitives.toml \
	  --tree build/logs/tree.txt -o docs/primitives.md

pytest: setup
	$(PYTHON) -m pytest -q tests

test: setup pytest signoff

clean:
	rm -rf build
