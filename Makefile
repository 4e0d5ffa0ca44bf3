# withhold-primitives

PYTHON  ?= python3
PRIMITIVES := dp_n dp_p cm_n cm_p cap_array_sh tg cap_cmfb res_bias
CELLS   := $(PRIMITIVES) \
           ota ota_core bias_ws ota_ncas ota_pcas ota_pload ota_tail booster_n booster_p tg_cmfb ota_cmfb_sw \
           bias_devices
CONFIGS := primitives ota ota_rc sh_pair

# signoff spreads each run over the cores itself
.NOTPARALLEL:
.PHONY: all setup layout layout-primitives signoff lvs-klayout datasheet pytest test clean

all: setup layout signoff datasheet

# Python packages
setup: build/setup.stamp
build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install -r requirements.txt
	@mkdir -p $(@D) && touch $@

layout:
	$(PYTHON) -m withhold.layout $(CELLS)

# The primitives alone, for their faults: a fault in a primitive can stop a block's own wiring check
layout-primitives:
	$(PYTHON) -m withhold.layout $(PRIMITIVES)

# Every configuration runs even after one has failed, so that each log is fresh.
# A run's exit status is the gate: 0 for PASS, or OPEN with every failing item in signoff/pending.
signoff: layout
	@command -v signoff >/dev/null || { echo "make: signoff is not on PATH (see README.md)"; exit 1; }
	@mkdir -p build/logs
	@commit=$$(git rev-parse --short=12 HEAD) && dirty=$$(git diff --quiet HEAD -- || echo -dirty) && \
	  echo "$$commit$$dirty" > build/logs/tree.txt
	@failed=""; \
	for config in $(CONFIGS); do \
	  echo "signoff run -v signoff/$$config.toml > build/logs/signoff-$$config.log"; \
	  signoff run -v signoff/$$config.toml > build/logs/signoff-$$config.log 2>&1 || failed="$$failed $$config"; \
	  tail -n 1 build/logs/signoff-$$config.log; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; echo; \
	if [ -n "$$failed" ]; then echo "make: signoff exited non-zero for:$$failed"; exit 1; fi

# The kit's KLayout LVS deck on every cell, beside signoff's Magic and netgen LVS
lvs-klayout: layout
	$(PYTHON) -m withhold.lvs_klayout $(CELLS)

datasheet:
	$(PYTHON) -m withhold.datasheet build/signoff/primitives --log build/logs/signoff-primitives.log \
	  --title Primitives --config signoff/primitives.toml \
	  --tree build/logs/tree.txt -o docs/primitives.md

pytest: setup
	$(PYTHON) -m pytest -q tests

# lvs-klayout comes last, so that its failure fails the target after every signoff run is done
test: setup pytest signoff lvs-klayout

clean:
	rm -rf build
