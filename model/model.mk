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
