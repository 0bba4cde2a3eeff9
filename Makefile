CONFIG := signoff/necora.toml
CORNER ?= tt
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all typical test signoff check pending generated layout

all: typical

# the amplifier at typical: whole-circuit function and noise
typical:
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) noise --corner $(CORNER)

# bench includes must match their generator (the string netlist is checked by its tests)
generated:
	$(PYTHON) tools/gen_selects.py --check

# the drawn core: op-amp, bias and vcm cells placed and joined
layout:
	klayout -zz -r layout/necora_core.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: generated test
	$(MAKE) signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status
