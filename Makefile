PYTHON := build/venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/tansy_mixer.toml
RANGE ?= hi
CORNERS := tt,slow_cold,fast_hot
range_value = $(if $(filter hi,$(RANGE)),1,$(if $(filter lo,$(RANGE)),0,$(error RANGE must be hi or lo)))

.PHONY: all venv typ corners noise lowave test check clean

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
	$(SIGNOFF) sim $(CONFIG) conv --corner $(CORNERS) --at range=$(range_value) | tee runs/corners_$(RANGE).txt
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --samples 20 --at range=$(range_value) | tee runs/mismatch_$(RANGE).txt

noise: venv
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNERS) --at range=1

lowave: venv
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) lowave --corner tt
	$(PYTHON) -m measure.lowave_plot build/signoff/tansy_mixer.sim.lowave runs

# TESTS AND SIGN-OFF
test: venv
	$(PYTHON) -m pytest -q tests

check: test
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config 2>&1 | tee build/signoff_run.log; \
		tail -n 1 build/signoff_run.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
