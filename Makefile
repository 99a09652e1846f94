PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test unit signoff lane benches plots lock clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

lane:
	signoff sim signoff/sinduo.toml lane --corner tt

BENCHES := tia_ac afe_ac tdac tdac_step sampler_dc demux clock_path

benches:
	@for bench in $(BENCHES); do signoff sim signoff/sinduo.toml $$bench --corner tt || exit 1; done

plots:
	$(PYTHON) model/plots.py build/signoff/sinduo.sim.lane/spec/lane/tt doc

lock:
	signoff lock

clean:
	rm -rf build
