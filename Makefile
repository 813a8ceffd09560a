SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON := build/venv/bin/python
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
SIGNOFF := signoff
CONFIG := signoff/tansy_mixer.toml
RANGE ?= hi
CORNERS := tt,slow_cold,fast_hot
comma := ,
range_value = $(if $(filter hi,$(RANGE)),1,$(if $(filter lo,$(RANGE)),0,$(error RANGE must be hi or lo)))

.PHONY: all venv typ corners noise lowave crossings variants test check clean

all: check

build/venv/stamp: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

venv: build/venv/stamp

# MAIN JOB
typ: venv
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --at range=$(range_value)

corners: venv
	mkdir -p runs
	-$(SIGNOFF) sim --out build/corners $(CONFIG) conv --corner $(CORNERS) --at range=$(range_value) | tee runs/corners_$(RANGE).txt
	-$(SIGNOFF) sim --out build/mismatch $(CONFIG) conv --corner tt --samples 20 --at range=$(range_value) | tee runs/mismatch_$(RANGE).txt

noise: venv
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNERS) --at range=1

lowave: venv
	mkdir -p runs
	-$(SIGNOFF) sim --out build/lowave $(CONFIG) lowave --corner $(CORNERS) | tee runs/lowave.txt
	for corner in $(subst $(comma), ,$(CORNERS)); do cp build/lowave/spec/lowave/$$corner/lowave.csv runs/lowave_$$corner.csv; done
	$(PYTHON) -m measure.lowave --plot runs/lowave_tt.csv doc/lowave_tt.png

# CROSSINGS OF THE SPECIFIED RANGES
# ss with res low and ff with res high need corners of their own and are not run here.
crossings: venv
	mkdir -p runs
	-$(SIGNOFF) sim --out build/cross_sshot $(CONFIG) conv --corner slow_cold --at temp=85 --at range=0,1 | tee runs/crossings.txt
	-$(SIGNOFF) sim --out build/cross_fflow $(CONFIG) conv --corner fast_hot --at vdd=1.62 --at range=0,1 | tee -a runs/crossings.txt
	-$(SIGNOFF) sim --out build/cross_loop $(CONFIG) loop startup --corner slow_cold,fast_hot --at temp=85 --at vdd=1.62 | tee -a runs/crossings.txt
	-$(SIGNOFF) sim --out build/cross_lo $(CONFIG) conv --corner slow_cold,fast_hot --at vlo=0.2,0.5 --at range=1 | tee -a runs/crossings.txt

# LATE IREF, LATE LO AND LO ABSENT
variants: venv
	mkdir -p runs
	-$(SIGNOFF) sim --out build/variants_iref $(CONFIG) startup --corner $(CORNERS) --at iref_start=500e-9 | tee runs/variants.txt
	-$(SIGNOFF) sim --out build/variants_lo $(CONFIG) startup --corner $(CORNERS) --at lo_start=500e-9 | tee -a runs/variants.txt
	-$(SIGNOFF) sim --out build/variants_idle $(CONFIG) idle conv --corner $(CORNERS) --at range=0,1 | tee -a runs/variants.txt

# TESTS AND SIGN-OFF
test: venv
	$(PYTHON) -m pytest -q tests

check: test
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
