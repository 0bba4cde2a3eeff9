CONFIG := signoff/necora.toml
CORE_CONFIG := signoff/necora_core.toml
CORNER ?= tt
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all typical test signoff check pending generated layout extracted

all: typical

# the amplifier at typical: whole-circuit function and noise
typical: extracted
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) noise --corner $(CORNER)

# bench includes must match their generator (the string netlist is checked by its tests)
generated:
	$(PYTHON) tools/gen_selects.py --check

# the drawn core: op-amp, bias and vcm cells placed and joined
layout:
	klayout -zz -r layout/necora_core.py

# the core as the benches simulate it: Magic's extraction with each device's fingers joined
extracted: layout
	signoff extract -D merged= $(CORE_CONFIG) necora_core
	$(PYTHON) tools/merge_fingers.py build/extracted/necora_core.spice build/extracted/necora_core.merged.spice

test:
	$(PYTHON) -m pytest -q tests

# both configurations side by side, so that the core's one-thread DRC overlaps the benches
signoff: extracted
	@mkdir -p build
	signoff run $(CORE_CONFIG) > build/necora_core.signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); status=$$?; \
	wait $$core; core_status=$$?; \
	cat build/necora_core.signoff.log; \
	[ $$status -eq 0 ] && [ $$core_status -eq 0 ]

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: generated test
	$(MAKE) signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status
