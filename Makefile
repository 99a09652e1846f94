VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup test unit signoff lane logic cases benches plots lock clean

test: unit signoff

setup: $(VENV)/ready

# icarus comes from the system, cocotb and the model's packages from the venv
$(VENV)/ready: requirements.txt
	@for tool in ngspice iverilog vvp signoff; do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is not installed"; exit 1; }; done
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

lane: setup
	signoff sim signoff/sinduo.toml lane --corner tt

logic: setup
	signoff sim signoff/sinduo.toml logic

cases: setup
	signoff sim signoff/sinduo.toml params --corner tt --out build/cases
	cp build/cases/spec/params/tt/params.json tests/cases/typical.json

BENCHES := tia_ac afe_ac tdac tdac_step sampler_dc demux clock_path

benches: setup
	@for bench in $(BENCHES); do signoff sim signoff/sinduo.toml $$bench --corner tt || exit 1; done

plots: setup
	$(PYTHON) model/plots.py build/signoff/sinduo.sim.lane/spec/lane/tt doc

lock:
	signoff lock

clean:
	rm -rf build
