VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup test unit gds layout signoff lane logic flow cases range benches plots lock clean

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

# magic exits 0 after a script error, so the log and the written layout are checked
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: build/tia/tia.gds

layout: gds
	signoff extract signoff/tia.toml

# one run writes tia_bias.gds and the tia around it
build/tia/tia.gds: layout/tia.tcl spice/tia.spice spice/tia_bias.spice
	@command -v magic >/dev/null || { echo "layout: magic is not installed"; exit 1; }
	rm -rf build/tia && mkdir -p build/tia
	cd build/tia && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tia.tcl </dev/null >magic.log 2>&1
	@! grep -E "^Error|rror parsing" build/tia/magic.log || { echo "layout: magic failed, see build/tia/magic.log"; rm -f $@; exit 1; }
	@for gds in $@ build/tia/tia_bias.gds; do test -s $$gds || { echo "layout: magic wrote no $$gds"; rm -f $@; exit 1; }; done

signoff: setup gds
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

lane: setup
	signoff sim signoff/sinduo.toml lane --corner tt

logic: setup
	signoff sim signoff/sinduo.toml logic

flow: setup
	signoff sim signoff/sinduo.toml flow

cases: setup
	signoff sim signoff/sinduo.toml params --corner tt --out build/cases
	cp build/cases/spec/params/tt/params.json tests/cases/typical.json
	signoff sim signoff/sinduo.toml params --corner ss --at temp=-40 --out build/cases_slow_cold
	cp build/cases_slow_cold/spec/params/ss_temp_-40.0/params.json tests/cases/slow_cold.json

# training on the model over input amplitude, from the parameter set of each corner
RANGE_OMA := 10 15 20 30 40 60 80 100

range: setup
	@for corner in tt ss ff; do \
	    signoff sim signoff/sinduo.toml params --corner $$corner --out build/range/$$corner >/dev/null || exit 1; \
	    for oma in $(RANGE_OMA); do \
	        printf "%s %4s uApp  " $$corner $$oma; \
	        $(PYTHON) model/train.py build/range/$$corner/spec/params/$$corner/params.json \
	            build/range/$$corner/oma$$oma --oma $${oma}e-6 | grep -E "^(state|cause) =" | paste -sd " " - || exit 1; \
	    done; \
	done

BENCHES := tia_ac afe_ac tdac tdac_step sampler_dc demux clock_path front_end_drift

benches: setup
	@for bench in $(BENCHES); do signoff sim signoff/sinduo.toml $$bench --corner tt || exit 1; done

plots: setup gds
	$(PYTHON) model/plots.py build/signoff/sinduo.sim.lane/spec/lane/tt doc
	$(PYTHON_EXE) layout/plot.py build/tia/tia.gds doc/tia_layout.png
	$(PYTHON) layout/plot.py build/signoff/sinduo.sim.flow/spec/flow/tt/orfs/results/sky130hd/sinduo_logic/base/6_final.odb \
	    doc/logic_layout.png 800

lock:
	signoff lock

clean:
	rm -rf build
