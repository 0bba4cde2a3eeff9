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
signoff: extracted build/agc/agc_cosim.vvp
	@mkdir -p build
	signoff run $(CORE_CONFIG) > build/necora_core.signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); status=$$?; \
	wait $$core; core_status=$$?; \
	cat build/necora_core.signoff.log; \
	[ $$status -eq 0 ] && [ $$core_status -eq 0 ]

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: generated test model-test
	$(MAKE) signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# long records, kept in doc/records.rst and never run by CI
records: crossings thd-mismatch cm-sweep cm-step

# signoff sim empties its folder first, so the commit is taken before the run and written after it
COMMIT = git describe --always --dirty --abbrev=7

crossings: extracted
	commit=$$($(COMMIT)); signoff sim records/crossings.toml block_ota block_bias block_vcm block_string block_detect headroom startup -j $(JOBS) --out $(RECORDS)/crossings; \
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

# real-number model: its own testbenches in CI, and records against the transistors at tt
# the tests take the design values; the records take the tt file of the model bench where it exists
MODEL_PARAMS ?= tests/cases/necora_design.params
MODEL_RECORD_PARAMS ?= $(firstword $(wildcard model/necora_tt.params) tests/cases/necora_design.params)
MODEL_BUILD := build/model
IVERILOG ?= iverilog -g2012
.PHONY: model-test model-gain-record model-noise-record model-bad-inputs

MODEL_COMPILE = @mkdir -p $(MODEL_BUILD) && $(IVERILOG) -s $(basename $(notdir $@)) -o $@ $^

$(MODEL_BUILD)/necora_tb.vvp $(MODEL_BUILD)/necora_noise_tb.vvp: model/necora.sv model/necora_tb.sv
	$(MODEL_COMPILE)

$(MODEL_BUILD)/gain_tb.vvp: model/necora.sv model/gain_tb.sv
	$(MODEL_COMPILE)

$(MODEL_BUILD)/gain_record_tb.vvp $(MODEL_BUILD)/noise_record_tb.vvp $(MODEL_BUILD)/bad_inputs_tb.vvp: model/necora.sv model/records_tb.sv
	$(MODEL_COMPILE)

model-test: $(MODEL_BUILD)/necora_tb.vvp $(MODEL_BUILD)/necora_noise_tb.vvp $(MODEL_BUILD)/gain_tb.vvp
	vvp -n $(MODEL_BUILD)/necora_tb.vvp +params=$(MODEL_PARAMS)
	vvp -n $(MODEL_BUILD)/necora_noise_tb.vvp +params=$(MODEL_PARAMS)
	vvp -n $(MODEL_BUILD)/gain_tb.vvp +params=$(MODEL_PARAMS) > $(MODEL_BUILD)/gain.txt
	@test $$(grep -c '^code [0-9]* gain_db ' $(MODEL_BUILD)/gain.txt) -eq 83 || { echo "gain_tb did not print 83 gains" >&2; exit 1; }
	grep -v '^gbw_hz ' $(MODEL_PARAMS) > $(MODEL_BUILD)/missing.params
	sed 's/^a0_db 0 .*/a0_db 0 high/' $(MODEL_PARAMS) > $(MODEL_BUILD)/unparsed.params
	vvp -n $(MODEL_BUILD)/gain_tb.vvp +params=$(MODEL_BUILD)/missing.params | grep -q 'FATAL.*gbw_hz is missing'
	vvp -n $(MODEL_BUILD)/gain_tb.vvp +params=$(MODEL_BUILD)/unparsed.params | grep -q 'FATAL.*unparsed line'
	vvp -n $(MODEL_BUILD)/gain_tb.vvp +params=$(MODEL_BUILD)/absent.params | grep -q 'FATAL.*cannot open'

model-gain-record: $(MODEL_BUILD)/gain_record_tb.vvp
	@mkdir -p $(RECORDS)/model_gain
	$(COMMIT) > $(RECORDS)/model_gain/commit
	vvp -n $< +params=$(MODEL_RECORD_PARAMS) > $(RECORDS)/model_gain/gain_record.txt
	grep '^#' $(RECORDS)/model_gain/gain_record.txt

model-noise-record: $(MODEL_BUILD)/noise_record_tb.vvp extracted
	commit=$$($(COMMIT)); signoff sim records/model_records.toml model_noise_spectrum --corner tt --samples 0 --out $(RECORDS)/model_noise; \
	status=$$?; echo $$commit > $(RECORDS)/model_noise/commit; [ $$status -eq 0 ]
	vvp -n $< +params=$(MODEL_RECORD_PARAMS) +rsource=100 +record=$(RECORDS)/model_noise/model_record.txt
	$(PYTHON) model/noise_compare.py $(RECORDS)/model_noise/model_record.txt \
	  $(RECORDS)/model_noise/spec/model_noise_spectrum/tt/noise_spectrum.txt --params $(MODEL_RECORD_PARAMS) --code 82 --rsource 100 \
	  > $(RECORDS)/model_noise/compare.txt
	cat $(RECORDS)/model_noise/compare.txt

model-bad-inputs: $(MODEL_BUILD)/bad_inputs_tb.vvp extracted
	commit=$$($(COMMIT)); signoff sim records/model_records.toml model_bad_inputs --corner tt --samples 0 --out $(RECORDS)/model_bad_inputs; \
	status=$$?; echo $$commit > $(RECORDS)/model_bad_inputs/commit; [ $$status -eq 0 ]
	vvp -n $< +params=$(MODEL_RECORD_PARAMS) +rsource=100 > $(RECORDS)/model_bad_inputs/model.txt
	cat $(RECORDS)/model_bad_inputs/model.txt

# the gain control's logic for the mixed-signal bench's d_cosim
build/agc/agc_cosim.vvp: bench/agc_cosim.sv ip/necora_agc.sv
	@mkdir -p build/agc
	$(IVERILOG) -o $@ $^

# the gain control's logic through the kit's stock OpenROAD flow, into build/agc_flow
.PHONY: agc-flow
agc-flow:
	$(PYTHON) tools/agc_flow.py --work build/agc_flow

.PHONY: agc-test agc-record agc-records

# the gain control's self-checking bench and reset test, as the sign-off runs them
agc-test:
	signoff sim $(CONFIG) agc_bench
	signoff sim $(CONFIG) agc_reset

# 10 s of a speech-like record through the models at product settings, and its plot (matplotlib)
agc-record:
	@mkdir -p $(RECORDS)/agc
	$(COMMIT) > $(RECORDS)/agc/commit
	$(IVERILOG) -s agc_record_tb -o $(RECORDS)/agc/agc_record_tb.vvp model/necora.sv model/necora_detect.sv ip/necora_agc.sv model/agc_record_tb.sv
	vvp -n $(RECORDS)/agc/agc_record_tb.vvp +record=$(RECORDS)/agc/agc_record.txt
	$(PYTHON) tools/agc_record_plot.py $(RECORDS)/agc/agc_record.txt doc/datasheet_agc.png --label "make agc-record at $$(cat $(RECORDS)/agc/commit)"

# the gain-control bench with -2 mV of input dc, and with a 5 kHz tone 23 dB over the over
# threshold at code 82 (46 codes down, across the range boundary), at tt
agc-records: extracted build/agc/agc_cosim.vvp
	commit=$$($(COMMIT)); signoff sim records/records.toml agc --corner tt --at offset=-2m -j 1 --out $(RECORDS)/agc_minus; \
	status=$$?; echo $$commit > $(RECORDS)/agc_minus/commit; [ $$status -eq 0 ] || exit $$status; \
	signoff sim records/records.toml agc --corner tt --at amplitude=45.66m --at stop=16m -j 1 --out $(RECORDS)/agc_loud; \
	status=$$?; echo $$commit > $(RECORDS)/agc_loud/commit; exit $$status
