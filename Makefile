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
	model iip2-trim model-im2 model-im2-codes im2-groups gate-level headroom test check clean

all: check

include model/model.mk
include studies/studies.mk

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

# LO CHAIN MATCHING OVER 40 SAMPLES
lodrv-duty: venv layout
	mkdir -p runs
	-$(SIGNOFF) sim --out build/lodrv $(CONFIG) lodrv --corner tt --samples 40 | tee runs/lodrv_duty.txt

# LINEARITY AND IM2 ON TRANSISTORS
twotone: venv layout
	mkdir -p runs
	-$(SIGNOFF) sim --out build/twotone $(CONFIG) twotone --corner $(CORNERS) --at range=1 | tee runs/twotone.txt
	-$(SIGNOFF) sim --out build/twotone_cross $(CROSSINGS) twotone --corner ss_reshigh_hot --at range=1 | tee -a runs/twotone.txt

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
