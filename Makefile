PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff pattern decks pending

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pattern:
	signoff sim signoff/clads.toml pattern --corner tt

decks:
	$(PYTHON) spice/gen_array.py
	$(PYTHON) tb/gen_decks.py

pending:
	@cat signoff/pending
