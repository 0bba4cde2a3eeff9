CONFIG := signoff/necora.toml
CORE_CONFIG := signoff/necora_core.toml
CORNER ?= tt
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
RECORDS := build/records
JOBS ?= 3
CM_CORNER ?= fast_hot

.PHONY: all typical test signoff check pending generated layout extracted picture
.PHONY: records records-tables crossings thd-mismatch cm-sweep cm-step model-params
.PHONY: offset-record datasheet-plots datasheet-table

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

# the picture of the drawn core in the documents
picture: layout
	klayout -zz -rd gds=build/gds/necora_core.gds -rd png=doc/necora_core_layout.png -r tools/layout_png.py

# the core as the benches simulate it: Magic's extraction with each device's fingers joined
extracted: layout
	signoff extract -D merged= $(CORE_CONFIG) necora_core
	$(PYTHON) tools/merge_fingers.py build/extracted/necora_core.spice build/extracted/necora_core.merged.spice \
	  --top necora_core --schematic ip/necora_core.spice ip/necora_ota.spice ip/necora_bias.spice ip/necora_vcm.spice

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

# long records, kept in doc/records.rst and never run by CI
records: crossings thd-mismatch cm-sweep cm-step

# signoff sim empties its folder first, so the commit is taken before the run and written after it
COMMIT = git describe --always --dirty --abbrev=7

crossings: extracted
	commit=$$($(COMMIT)); signoff sim records/crossings.toml block_ota block_bias block_vcm block_string headroom startup -j $(JOBS) --out $(RECORDS)/crossings; \
	status=$$?; echo $$commit > $(RECORDS)/crossings/commit; exit $$status

thd-mismatch: extracted
	commit=$$($(COMMIT)); signoff sim records/records.toml thd --samples 16 -j $(JOBS) --out $(RECORDS)/thd_mismatch; \
	status=$$?; echo $$commit > $(RECORDS)/thd_mismatch/commit; exit $$status

# the second corner had the largest errors when the other sign-off corners were probed at -200 mV and +200 mV
cm-sweep: extracted
	commit=$$($(COMMIT)); signoff sim records/records.toml cm_sweep --corner tt,$(CM_CORNER) -j $(JOBS) --out $(RECORDS)/cm_sweep; \
	status=$$?; echo $$commit > $(RECORDS)/cm_sweep/commit; exit $$status

cm-step: extracted
	commit=$$($(COMMIT)); signoff sim records/records.toml cm_step --corner tt,slow_cold -j $(JOBS) --out $(RECORDS)/cm_step; \
	status=$$?; echo $$commit > $(RECORDS)/cm_step/commit; exit $$status

# untrimmed offset over ten seeds at typical, for the datasheet
offset-record: extracted
	commit=$$($(COMMIT)); signoff sim records/records.toml offset_mismatch --corner tt --samples 10 -j $(JOBS) --out $(RECORDS)/offset; \
	status=$$?; echo $$commit > $(RECORDS)/offset/commit; exit $$status

# tables of doc/records.rst from the kept run folders
records-tables:
	$(PYTHON) tools/records_table.py $(RECORDS)/crossings --config records/crossings.toml --name crossings --command "make crossings"
	$(PYTHON) tools/records_table.py $(RECORDS)/crossings_core --config records/crossings.toml --name crossings-final \
	  --command "signoff sim records/crossings.toml block_ota headroom"
	$(PYTHON) tools/records_table.py $(RECORDS)/crossings_startup --config records/crossings.toml --name crossings-startup \
	  --command "signoff sim records/crossings.toml startup --corner fs_low_cold,ss_low_cold_rc_bcs"
	$(PYTHON) tools/records_table.py $(RECORDS)/thd_mismatch --config records/records.toml --name thd-mismatch --command "make thd-mismatch"
	$(PYTHON) tools/records_table.py $(RECORDS)/cm_sweep --config records/records.toml --name cm-sweep --command "make cm-sweep"
	$(PYTHON) tools/records_table.py $(RECORDS)/cm_step --config records/records.toml --name cm-step --command "make cm-step" \
	  --recorded cm_step.ocm_settle_us --recorded cm_step.ocm_overshoot_mv --recorded cm_step.ocm_ring_mv

# the model's typical parameters, from the model bench at tt on the extracted core
model-params: extracted
	commit=$$($(COMMIT)); signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_params; \
	status=$$?; [ $$status -eq 0 ] || exit $$status; \
	{ sed -n 1p build/model_params/spec/model/tt/necora.params; \
	  echo "# copied to model/necora_tt.params by make model-params, from the run of $$commit"; \
	  sed 1d build/model_params/spec/model/tt/necora.params; } > model/necora_tt.params

# datasheet plots and characteristics from a sign-off run folder, e.g. RUN=build/signoff/necora LABEL="CI run of abc1234"
RUN ?= build/signoff/necora
LABEL ?=

datasheet-plots:
	@test -n "$(LABEL)" || { echo "LABEL must name the run"; exit 1; }
	$(PYTHON) tools/datasheet_plots.py $(RUN) doc --label "$(LABEL)"

datasheet-table:
	@test -n "$(LABEL)" || { echo "LABEL must name the run"; exit 1; }
	$(PYTHON) tools/results_table.py $(RUN) --characteristics --section characteristics --document doc/datasheet.rst \
	  --netlist "extracted core, schematic strings" --label "$(LABEL)"
