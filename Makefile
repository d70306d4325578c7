PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test build seq gds plot pytest signoff pattern decks logic pending

test: build pytest signoff

build: seq gds

seq:
	yosys -q -c syn/clads_seq.tcl

gds:
	$(PYTHON) layout/clads_array.py
	$(PYTHON) layout/rules.py build/gds/clads_array.gds

plot: gds
	$(PYTHON) layout/plot.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pattern: seq
	signoff sim signoff/clads.toml pattern --corner tt

logic:
	$(PYTHON) tb/logic/run.py

decks:
	$(PYTHON) spice/gen_array.py
	$(PYTHON) tb/gen_decks.py
	$(PYTHON) tb/gen_slice.py

pending:
	@cat signoff/pending
