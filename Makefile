CONFIG := signoff/necora.toml
CORNER ?= tt
PYTHON ?= python3
RECORDS := build/records
JOBS ?= 3
CM_CORNER ?= slow_cold

.PHONY: all typical test signoff check pending generated
.PHONY: records crossings thd-mismatch cm-sweep cm-step

all: typical

# the amplifier at typical: whole-circuit function and noise
typical:
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) noise --corner $(CORNER)

# bench includes must match their generator (the string netlist is checked by its tests)
generated:
	$(PYTHON) tools/gen_selects.py --check

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: generated test
	$(MAKE) signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# long records, kept in doc/records.rst and never run by CI
records: crossings thd-mismatch cm-sweep cm-step

crossings:
	signoff sim records/crossings.toml block_ota block_bias block_vcm block_string headroom startup -j $(JOBS) --out $(RECORDS)/crossings

thd-mismatch:
	signoff sim records/records.toml thd --samples 16 -j $(JOBS) --out $(RECORDS)/thd_mismatch

# the second corner is the one with the narrowest range in a probe of the four sign-off corners
cm-sweep:
	signoff sim records/records.toml cm_sweep --corner tt,$(CM_CORNER) -j $(JOBS) --out $(RECORDS)/cm_sweep

cm-step:
	signoff sim records/records.toml cm_step --corner tt,slow_cold -j $(JOBS) --out $(RECORDS)/cm_step
