# DESIGN STUDIES
# Each writes its record into runs/. No sign-off row reads them.

# The same 40 samples on the schematic core and on the extracted core
trim-reach: venv layout
	mkdir -p runs
	-$(SIGNOFF) sim --out build/trim_reach_sch $(CONFIG) lodrv --schematic --corner tt --samples 40 --at code_a=-4,0,3 > build/trim_reach_sch.log
	-$(SIGNOFF) sim --out build/trim_reach $(CONFIG) lodrv --corner tt --samples 40 --at code_a=-4,0,3 > build/trim_reach.log
	{ echo "== schematic core (build/trim_reach_sch)"; $(PYTHON) -m studies.trim_reach build/trim_reach_sch/spec/lodrv; \
	  echo "== extracted core (build/trim_reach)"; $(PYTHON) -m studies.trim_reach build/trim_reach/spec/lodrv; } | tee runs/trim_reach.txt

# Three samples, each at code 0 and at one step of each pair, in hi at tt
im2: venv layout
	mkdir -p runs build/im2/spec/twotone
	-$(SIGNOFF) sim --out build/im2_a $(CONFIG) twotone --corner tt --samples 3 --at range=1 --at code_a=0,1 --at code_b=0 | tee build/im2_a.txt
	-$(SIGNOFF) sim --out build/im2_b $(CONFIG) twotone --corner tt --samples 3 --at range=1 --at code_a=0 --at code_b=1 | tee build/im2_b.txt
	rm -rf build/im2/spec/twotone/*
	cp -r build/im2_a/spec/twotone/* build/im2_b/spec/twotone/* build/im2/spec/twotone/
	$(PYTHON) -m studies.im2_trim build/im2/spec/twotone $(TONES) | tee runs/im2_trim.txt

# The model's untrimmed IM2 at tt and slow_cold in both ranges over 20 samples, and the three samples of
# largest untrimmed IM2 of each on transistors at code 0
model-im2: venv layout model-bin
	mkdir -p runs
	for corner in tt slow_cold; do for range in 1 0; do \
		$(SIGNOFF) sim --out build/model_im2_$${corner}_$${range} $(CONFIG) trim --corner $$corner --samples 20 \
			--at range=$$range --at search=0 > build/model_im2_$${corner}_$${range}.log || true; \
	done; done
	$(PYTHON) -m studies.model_im2 --untrimmed build/model_im2_tt_1 build/model_im2_tt_0 build/model_im2_slow_cold_1 \
		build/model_im2_slow_cold_0 --jobs 8 | tee runs/model_im2.txt

# The three samples of largest untrimmed IM2 of each iip2-trim record, on transistors at codes (0, 0),
# (1, 0) and (0, 1), against the model
model-im2-codes: venv model-bin
	mkdir -p runs
	$(PYTHON) -m studies.model_im2 build/iip2_trim_tt_1 build/iip2_trim_tt_0 build/iip2_trim_slow_cold_1 \
		build/iip2_trim_slow_cold_0 --jobs 8 | tee runs/model_im2_codes.txt

# Reads the records of make iip2-trim; the nominal tables come from the model bench without mismatch.
# slow_cold in lo is left out, because most of its group swaps leave the switch tables' IF grid.
im2-groups: venv layout model-bin
	mkdir -p runs
	for case in tt_1 tt_0 slow_cold_1; do corner=$${case%_*}; range=$${case##*_}; \
		$(SIGNOFF) sim -j 1 --out build/im2_groups_nominal_$$case $(CONFIG) model --corner $$corner \
			--at range=$$range --at compare=0 > build/im2_groups_nominal_$$case.log || true; \
	done
	rm -rf build/im2_groups_work
	$(PYTHON) -m studies.im2_groups --work build/im2_groups_work --jobs 3 \
		--case build/im2_groups_nominal_tt_1 build/iip2_trim_tt_1 \
		--case build/im2_groups_nominal_tt_0 build/iip2_trim_tt_0 \
		--case build/im2_groups_nominal_slow_cold_1 build/iip2_trim_slow_cold_1 | tee runs/im2_groups.txt

# Controlled sources at the quad's gates: the driver's own gate waveforms at code 0, moved to lower high
# levels, with and without a slowed LOAP fall, on transistors and on the model, at tt and slow_cold in
# both ranges. The model bench gives each corner's gates, tables and kit header.
GATE_JOBS ?= 3
gate-level: venv layout model-bin
	mkdir -p runs
	rm -rf build/gate_level_model
	-$(SIGNOFF) sim -j $(GATE_JOBS) --out build/gate_level_model $(CONFIG) model --corner tt,slow_cold \
		--at range=0,1 --at compare=0 > build/gate_level_model.log
	$(PYTHON) -m studies.gate_level build/gate_level_model --work build/gate_level --jobs $(GATE_JOBS) \
		> build/gate_level.txt
	mv build/gate_level.txt runs/gate_level.txt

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
