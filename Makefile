SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON := build/venv/bin/python
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
SIGNOFF := signoff
CONFIG := signoff/tansy_mixer.toml
CROSSINGS := benches/crossings.toml
CROSS_CORNERS := ss_reslow_hot,ff_reshigh_hot,ss_reshigh_hot,ff_hot_lowvdd
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RANGE ?= hi
CORNERS := tt,slow_cold,fast_hot
TONES := --lo 431.92e6 --rf 433.92e6 --rf2 434.32e6
comma := ,
range_value = $(if $(filter hi,$(RANGE)),1,$(if $(filter lo,$(RANGE)),0,$(error RANGE must be hi or lo)))

CORNER ?= tt
corner_name = $(if $(filter ss,$(CORNER)),slow_cold,$(if $(filter ff,$(CORNER)),fast_hot,$(if $(filter tt,$(CORNER)),tt,$(error CORNER must be tt, ss or ff))))
MODEL_COLUMNS := gain_db,iip3_dbm,iip2_dbm,qs_gain_db,qs_iip3_dbm,qs_iip2_dbm,qs_unsolved,extract_s,model_s

.PHONY: all venv layout core layout-picture typ corners noise lowave lodrv-duty trim-reach twotone im2 crossings variants \
	model iip2-trim model-im2 im2-groups headroom test check clean

all: check

include model/model.mk

build/venv/stamp: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

venv: build/venv/stamp

# DRAWN CORE
# Magic exits 0 even when the script stops on an error, so it writes into an empty folder and its log
# is read. The GDS is then moved in whole, because runs still going may be reading the old one.
layout:
	rm -rf build/layout.new
	mkdir -p build/layout.new build/layout
	LAYOUT_OUT=build/layout.new magic -dnull -noconsole -rcfile $(MAGICRC) layout/tansy_core.tcl < /dev/null > build/layout.new/magic.log 2>&1
	! grep -q '^Error' build/layout.new/magic.log
	test -s build/layout.new/tansy_core.gds
	for file in build/layout.new/*; do mv -f $$file build/layout/; done
	rmdir build/layout.new

core: venv layout
	$(SIGNOFF) run signoff/tansy_core.toml

layout-picture: layout
	$${PYTHON_EXE:-python3} layout/tansy_core_picture.py

# MAIN JOB
typ: venv layout
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --at range=$(range_value)

# The slow_cold samples run in hi only, where the least Vds of M1 and M2 is smallest.
corners: venv layout
	mkdir -p runs
	-$(SIGNOFF) sim --out build/corners $(CONFIG) conv --corner $(CORNERS) --at range=$(range_value) | tee runs/corners_$(RANGE).txt
	-$(SIGNOFF) sim --out build/mismatch $(CONFIG) conv --corner tt --samples 20 --at range=$(range_value) | tee runs/mismatch_$(RANGE).txt
	if [ $(RANGE) = hi ]; then $(SIGNOFF) sim --out build/mismatch_cold $(CONFIG) conv --corner slow_cold --samples 20 --at range=1 | tee runs/mismatch_cold_hi.txt || true; fi

noise: venv layout
	mkdir -p runs
	$(SIGNOFF) sim --out build/noise $(CONFIG) noise --corner $(CORNERS) --at range=1 | tee runs/noise.txt

lowave: venv layout
	mkdir -p runs
	-$(SIGNOFF) sim --out build/lowave $(CONFIG) lowave --corner $(CORNERS) | tee runs/lowave.txt
	for corner in $(subst $(comma), ,$(CORNERS)); do cp build/lowave/spec/lowave/$$corner/lowave.csv runs/lowave_$$corner.csv; done
	$(PYTHON) -m measure.lowave --plot runs/lowave_tt.csv doc/lowave_tt.png

# LO CHAIN MATCHING AND PAIR A'S REACH OVER 40 SAMPLES
lodrv-duty: venv layout
	mkdir -p runs
	-$(SIGNOFF) sim --out build/lodrv $(CONFIG) lodrv --corner tt --samples 40 | tee runs/lodrv_duty.txt

# The same 40 samples on the schematic core and on the extracted core
trim-reach: venv layout
	mkdir -p runs
	-$(SIGNOFF) sim --out build/trim_reach_sch $(CONFIG) lodrv --schematic --corner tt --samples 40 --at code_a=-4,0,3 > build/trim_reach_sch.log
	-$(SIGNOFF) sim --out build/trim_reach $(CONFIG) lodrv --corner tt --samples 40 --at code_a=-4,0,3 > build/trim_reach.log
	{ echo "== schematic core (build/trim_reach_sch)"; $(PYTHON) -m measure.trim_reach build/trim_reach_sch/spec/lodrv; \
	  echo "== extracted core (build/trim_reach)"; $(PYTHON) -m measure.trim_reach build/trim_reach/spec/lodrv; } | tee runs/trim_reach.txt

# LINEARITY AND IM2 ON TRANSISTORS
twotone: venv layout
	mkdir -p runs
	-$(SIGNOFF) sim --out build/twotone $(CONFIG) twotone --corner $(CORNERS) --at range=1 | tee runs/twotone.txt
	-$(SIGNOFF) sim --out build/twotone_cross $(CROSSINGS) twotone --corner ss_reshigh_hot --at range=1 | tee -a runs/twotone.txt

# Three samples, each at code 0 and at one step of each pair, in hi at tt
im2: venv layout
	mkdir -p runs build/im2/spec/twotone
	-$(SIGNOFF) sim --out build/im2_a $(CONFIG) twotone --corner tt --samples 3 --at range=1 --at code_a=0,1 --at code_b=0 | tee build/im2_a.txt
	-$(SIGNOFF) sim --out build/im2_b $(CONFIG) twotone --corner tt --samples 3 --at range=1 --at code_a=0 --at code_b=1 | tee build/im2_b.txt
	rm -rf build/im2/spec/twotone/*
	cp -r build/im2_a/spec/twotone/* build/im2_b/spec/twotone/* build/im2/spec/twotone/
	$(PYTHON) -m measure.im2_trim build/im2/spec/twotone $(TONES) | tee runs/im2_trim.txt

# CROSSINGS OF THE SPECIFIED RANGES
crossings: venv layout
	mkdir -p runs
	-$(SIGNOFF) sim --out build/cross_conv $(CROSSINGS) conv --corner $(CROSS_CORNERS) --at range=0,1 | tee runs/crossings.txt
	-$(SIGNOFF) sim --out build/cross_low $(CROSSINGS) conv --corner $(CROSS_CORNERS) --at range=0,1 --at code_a=-4 --at code_b=-4 | tee -a runs/crossings.txt
	-$(SIGNOFF) sim --out build/cross_high $(CROSSINGS) conv --corner $(CROSS_CORNERS) --at range=0,1 --at code_a=3 --at code_b=3 | tee -a runs/crossings.txt
	-$(SIGNOFF) sim --out build/cross_loop $(CROSSINGS) startup loop --corner $(CROSS_CORNERS) | tee -a runs/crossings.txt
	-$(SIGNOFF) sim --out build/cross_lo $(CONFIG) conv --corner slow_cold,fast_hot --at vlo=0.2,0.5 --at range=0,1 | tee -a runs/crossings.txt

# LATE IREF, LATE LO AND LO ABSENT
variants: venv layout
	mkdir -p runs
	-$(SIGNOFF) sim --out build/variants_iref $(CONFIG) startup --corner $(CORNERS) --at iref_start=500e-9 | tee runs/variants.txt
	-$(SIGNOFF) sim --out build/variants_lo $(CONFIG) startup --corner $(CORNERS) --at lo_start=500e-9 | tee -a runs/variants.txt
	-$(SIGNOFF) sim --out build/variants_idle $(CONFIG) idle conv --corner $(CORNERS) --at range=0,1 | tee -a runs/variants.txt

# REAL-NUMBER MODEL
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
	  $(PYTHON) -m measure.records build/model_$(CORNER)_$(RANGE) trim --columns $(MODEL_COLUMNS); \
	  cat build/model_twotone_$(CORNER).time; } | tee runs/model_$(CORNER)_$(RANGE).txt

# Every code of each pair captured and all 64 code pairs run on the model, at tt and slow_cold in both ranges
iip2-trim: venv layout model-bin
	mkdir -p runs
	for corner in tt slow_cold; do for range in 1 0; do \
		$(SIGNOFF) sim --out build/iip2_trim_$${corner}_$${range} $(CONFIG) trim --corner $$corner --samples 20 \
			--at range=$$range --at search=2 > build/iip2_trim_$${corner}_$${range}.log || true; \
	done; done
	$(PYTHON) -m measure.trim_record build/iip2_trim_tt_1 build/iip2_trim_tt_0 build/iip2_trim_slow_cold_1 \
		build/iip2_trim_slow_cold_0 | tee runs/iip2_trim.txt

# The three samples of largest untrimmed IM2 of each iip2-trim record, on transistors at codes (0, 0),
# (1, 0) and (0, 1), against the model
model-im2: venv model-bin
	mkdir -p runs
	$(PYTHON) -m measure.model_im2 build/iip2_trim_tt_1 build/iip2_trim_tt_0 build/iip2_trim_slow_cold_1 \
		build/iip2_trim_slow_cold_0 --jobs 8 | tee runs/model_im2.txt

# Reads the records of make iip2-trim; the nominal tables come from the model bench without mismatch.
# slow_cold in lo is left out, because most of its group swaps leave the switch tables' IF grid.
im2-groups: venv layout model-bin
	mkdir -p runs
	for case in tt_1 tt_0 slow_cold_1; do corner=$${case%_*}; range=$${case##*_}; \
		$(SIGNOFF) sim -j 1 --out build/im2_groups_nominal_$$case $(CONFIG) model --corner $$corner \
			--at range=$$range --at compare=0 > build/im2_groups_nominal_$$case.log || true; \
	done
	rm -rf build/im2_groups_work
	$(PYTHON) -m measure.im2_groups --work build/im2_groups_work --jobs 3 \
		--case build/im2_groups_nominal_tt_1 build/iip2_trim_tt_1 \
		--case build/im2_groups_nominal_tt_0 build/iip2_trim_tt_0 \
		--case build/im2_groups_nominal_slow_cold_1 build/iip2_trim_slow_cold_1 | tee runs/im2_groups.txt

# HEADROOM UNDER A LOWER GATE LEVEL
# The finals' pull-up stacks run from an ideal rail here (studies/headroom.py), so this is a study
# and no bench. Each run steps the rail from VDD down to 300 mV below it. The codes run where the
# headroom is least, lo leaves out fast_hot (M1 at 0.8 V), and the 20 samples and the two-tones hold
# the rail at a fixed drop. The last two runs give the finals' pull-up switch W 8 um.
HEADROOM_STUDY := studies/headroom.toml
HEADROOM_CORNERS := slow_cold,ff_reshigh_hot,ss_reshigh_hot
headroom: venv layout
	mkdir -p runs
	-$(SIGNOFF) sim --out build/headroom_hi $(HEADROOM_STUDY) headroom --corner $(CORNERS),$(CROSS_CORNERS) --at range=1 > build/headroom_hi.log
	-$(SIGNOFF) sim --out build/headroom_low $(HEADROOM_STUDY) headroom --corner $(HEADROOM_CORNERS) --at range=1 \
		--at code_a=-4 --at code_b=-4 > build/headroom_low.log
	-$(SIGNOFF) sim --out build/headroom_high $(HEADROOM_STUDY) headroom --corner $(HEADROOM_CORNERS) --at range=1 \
		--at code_a=3 --at code_b=3 > build/headroom_high.log
	-$(SIGNOFF) sim --out build/headroom_lo $(HEADROOM_STUDY) headroom --corner tt,slow_cold,$(CROSS_CORNERS) --at range=0 > build/headroom_lo.log
	-$(SIGNOFF) sim --out build/headroom_mm $(HEADROOM_STUDY) headroom --corner slow_cold --samples 20 --at range=1 \
		--at drop=0.1 > build/headroom_mm.log
	-$(SIGNOFF) sim --out build/headroom_twotone_cold $(HEADROOM_STUDY) headroom --corner slow_cold --at range=1 --at drop=0.1 \
		--at tones=2 > build/headroom_twotone_cold.log
	-$(SIGNOFF) sim --out build/headroom_twotone_cross $(HEADROOM_STUDY) headroom --corner ss_reshigh_hot --at range=1 \
		--at drop=0.15 --at tones=2 > build/headroom_twotone_cross.log
	-$(SIGNOFF) sim --out build/headroom_pullup_hi $(HEADROOM_STUDY) headroom --corner slow_cold --at range=1 \
		--at pullup_w=8 > build/headroom_pullup_hi.log
	-$(SIGNOFF) sim --out build/headroom_pullup_lo $(HEADROOM_STUDY) headroom --corner ff_reshigh_hot --at range=0 \
		--at pullup_w=8 > build/headroom_pullup_lo.log
	{ echo "== rail stepped down from VDD, code 0 (hi, then lo), then both pairs at -4 and at +3 (hi)"; \
	  $(PYTHON) -m studies.headroom --table build/headroom_hi build/headroom_lo build/headroom_low build/headroom_high; \
	  echo; echo "== 20 samples at slow_cold hi, rail 100 mV below VDD"; $(PYTHON) -m studies.headroom --table build/headroom_mm; grep -h mismatch build/headroom_mm.log; \
	  echo; echo "== two-tone at -30 dBm per tone, hi: slow_cold 100 mV and ss, res high, 85 C, 1.62 V 150 mV below VDD"; \
	  grep -h '^headroom' build/headroom_twotone_cold.log build/headroom_twotone_cross.log; \
	  echo; echo "== finals' pull-up switch W 8 um in place of 6 um"; \
	  $(PYTHON) -m studies.headroom --table build/headroom_pullup_hi build/headroom_pullup_lo; } | tee runs/headroom.txt

# TESTS AND SIGN-OFF
test: venv model-bin
	$(PYTHON) -m pytest -q tests

check: test layout model-bin
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config 2>&1 | tee build/signoff_run.log || true; \
		tail -n 1 build/signoff_run.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
