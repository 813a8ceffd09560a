# REAL-NUMBER MODEL
# The package comes first, because both tools need it before the modules that import it.
MODEL_SOURCES := model/tansy_model_pkg.sv model/tansy_gm_model.sv model/tansy_switch_model.sv \
	model/tansy_load_model.sv model/tansy_lodrv_model.sv model/tansy_mixer_model.sv
MODEL_BUILD := build/model

.PHONY: model-bin

model-bin: $(MODEL_BUILD)/tansy_mixer_model $(MODEL_BUILD)/tansy_mixer_model.vvp

# Verilator's generated makefile compiles at -Os unless told otherwise, which runs about 20% slower.
$(MODEL_BUILD)/tansy_mixer_model: $(MODEL_SOURCES) $(wildcard model/*.sv) model/model.mk
	mkdir -p $(MODEL_BUILD)
	verilator --binary -O3 -j 2 --top-module tansy_mixer_model -Mdir $(MODEL_BUILD)/obj \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2" $(MODEL_SOURCES)
	cp $(MODEL_BUILD)/obj/Vtansy_mixer_model $@.new
	mv -f $@.new $@

$(MODEL_BUILD)/tansy_mixer_model.vvp: $(MODEL_SOURCES) $(wildcard model/*.sv) model/model.mk
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -s tansy_mixer_model -o $@.new $(MODEL_SOURCES)
	mv $@.new $@

# MODEL RECORDS
# The model bench runs only at the nominal sample, so the 20 samples go through the trim bench with
# search=0, which stops at the model's untrimmed figures. One transistor two-tone is timed beside them.
model: venv layout model-bin
	mkdir -p runs build
	-$(SIGNOFF) sim --out build/model_$(CORNER)_$(RANGE) $(CONFIG) trim --corner $(corner_name) --samples 20 \
		--at range=$(range_value) --at search=0 > build/model_$(CORNER)_$(RANGE).log
	SECONDS=0; $(SIGNOFF) sim -j 1 --out build/model_twotone_$(CORNER) $(CONFIG) twotone --corner $(corner_name) \
		--at range=$(range_value) > build/model_twotone_$(CORNER).log || true; \
	echo "one transistor two-tone at $(corner_name) (twotone bench, code 0, one core): $$SECONDS s" \
		> build/model_twotone_$(CORNER).time
	{ echo "== make model CORNER=$(CORNER) RANGE=$(RANGE): 20 samples at $(corner_name), model and quasi-static figures"; \
	  $(PYTHON) -m model.records build/model_$(CORNER)_$(RANGE) trim --columns $(MODEL_COLUMNS); \
	  cat build/model_twotone_$(CORNER).time; } | tee runs/model_$(CORNER)_$(RANGE).txt

# Every code of each pair captured and all 64 code pairs run on the model, at tt and slow_cold in both ranges
iip2-trim: venv layout model-bin
	mkdir -p runs
	for corner in tt slow_cold; do for range in 1 0; do \
		$(SIGNOFF) sim --out build/iip2_trim_$${corner}_$${range} $(CONFIG) trim --corner $$corner --samples 20 \
			--at range=$$range --at search=2 > build/iip2_trim_$${corner}_$${range}.log || true; \
	done; done
	$(PYTHON) -m model.trim_record build/iip2_trim_tt_1 build/iip2_trim_tt_0 build/iip2_trim_slow_cold_1 \
		build/iip2_trim_slow_cold_0 | tee runs/iip2_trim.txt

