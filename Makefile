PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test build seq gds plot pytest signoff pattern pattern-sparse decks logic flow pending crossings waveforms records energy-split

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

# The configurations run side by side, each logging to build/, and their logs are printed
# in turn once both have ended.
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.status) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/$$name.signoff.log; \
	  [ "$$(cat build/$$name.signoff.status)" = 0 ] || status=1; \
	done; exit $$status

pattern: seq gds
	signoff sim signoff/clads.toml pattern --corner tt

# The pattern on Sparse 1.3 at tt (both patterns) and ss, outside CI (two to three hours on three
# cores).
pattern-sparse: seq gds
	@status=0; \
	signoff sim sparse/clads_pattern_sparse.toml pattern --corner tt -j 2 \
	  --out build/pattern_sparse_tt > build/pattern_sparse_tt.log 2>&1 & typical=$$!; \
	signoff sim sparse/clads_pattern_sparse.toml pattern --corner ss --at pattern=0 -j 1 \
	  --out build/pattern_sparse_ss > build/pattern_sparse_ss.log 2>&1 & slow=$$!; \
	wait $$typical || status=1; wait $$slow || status=1; \
	cat build/pattern_sparse_tt.log build/pattern_sparse_ss.log; exit $$status

logic:
	$(PYTHON) tb/logic/run.py

flow: seq
	$(PYTHON) flow/run.py

decks:
	$(PYTHON) spice/gen_array.py
	$(PYTHON) tb/gen_decks.py
	$(PYTHON) tb/gen_slice.py

pending:
	@cat signoff/pending

# The read energy of each block at tt, on the read bench's traffic with a zero-volt source in each
# block's supply taps, outside CI (about ten minutes on one core).
energy-split: seq gds
	signoff sim split/clads_energy_split.toml read_split --corner tt --out build/energy_split

# The crossings of the supply, temperature and process ranges, outside CI (about an hour on two cores
# before the vok bench, which adds about 30 minutes of CPU).
crossings: seq gds
	signoff run crossings/clads_crossings.toml -j 2

# The datasheet's waveform plots, from a read and a retention run at ss in build/waveforms/ (about
# eight minutes on one core).
waveforms: seq gds
	$(PYTHON) -m clads.waveforms

# The model's records over supply, temperature and time since wake: nine model bench runs through
# signoff sim, four at a time, then doc/model_*.csv and doc/model_*.png.
records: seq gds
	$(PYTHON) tb/model/records.py
