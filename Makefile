# ----------------------------------------------------------------
# Makefile  saddle-watch benches, tests and sign-off
# ----------------------------------------------------------------
# The project's Python tools live in a virtual environment under build/,
# because a system Python refuses pip installs outside one (PEP 668).
SYSTEM_PYTHON ?= python3
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
PYTHON_EXE ?= $(PYTHON)
export PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIG  := signoff/saddle_watch.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.DELETE_ON_ERROR:
.PHONY: setup plots typical blocks merged linear-range modes modes-warmup modes-unsettled population operating-points records trim-sequence gds layout-png model pytest lub signoff bench-times test clean

# Tools
setup:
	@command -v ngspice >/dev/null || (apt-get update && apt-get install -y ngspice)
	@command -v $(SIGNOFF) >/dev/null || (echo "signoff is not installed; the project needs it" >&2; exit 1)
	@command -v openvaf >/dev/null || (echo "openvaf is not installed; the model needs it" >&2; exit 1)
	@test -x $(PYTHON) || $(SYSTEM_PYTHON) -m venv $(VENV) || \
		(rm -rf $(VENV) && apt-get update && apt-get install -y python3-venv && $(SYSTEM_PYTHON) -m venv $(VENV))
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest klayout psutil
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || (echo "$(PYTHON_EXE) has no klayout module; the layout needs it" >&2; exit 1)
	@$(PYTHON_EXE) -c "import psutil" 2>/dev/null || $(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check psutil

# Plotting, for the records only
plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

# Channel at the typical corner
typical: merged model
	$(SIGNOFF) sim $(CONFIG) alarm --corner tt --at vsens=0.3
	$(SIGNOFF) sim $(CONFIG) threshold --corner tt --at vsens=0.6

# Block testbenches at the typical corner
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
blocks: model
	@set -e; for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner tt; done

# Operating modes, records too long for CI (schematic), collected in doc/modes.csv.
# A record that ngspice stops stays in the table as a listed miss, and the
# table step then fails the target; any other failure fails the table step.
MODES      := warmup_settle enable_off enable_long enable_settle idle_move_settle brownout large
MODES_SIM  := $(SIGNOFF) sim benches/modes/modes.toml
modes: $(MODES:%=build/modes/%.log)
	cat $^ > build/modes/all.log
	$(PYTHON) -m saddle_watch.modes_table doc/modes.csv build/modes/all.log $(MODES)

# The power-up SETTLE records alone, rerun on a circuit whose threshold or
# bias changed without a change to the modes, in doc/modes_warmup.csv
modes-warmup: build/modes/warmup_settle.log
	$(PYTHON) -m saddle_watch.modes_table doc/modes_warmup.csv $< warmup_settle

# The warm-ups without SETTLE, which run for 450 and 900 s of channel time
UNSETTLED  := warmup idle_move
modes-unsettled: $(UNSETTLED:%=build/modes/%.log)
	cat $^ > build/modes/unsettled.log
	$(PYTHON) -m saddle_watch.modes_table doc/modes_unsettled.csv build/modes/unsettled.log $(UNSETTLED)

# Each record's corners and sweeps. The SETTLE records hold it for the
# time that the datasheet states (SETTLE_S), and the short SETTLE that ends
# a long disable for SETTLE_SHORT_S.
SETTLE_S       ?= 10
SETTLE_SHORT_S ?= 1
MODES_ARGS_warmup           := --corner tt,slow_cold --at vsens=0.3,1.0 -j 4
MODES_ARGS_warmup_settle    := --corner tt,slow_cold,fast_hot --at vsens=0.3,1.0 --at t_settle=$(SETTLE_S) -j 6
MODES_ARGS_enable_off       := --corner tt,slow_cold,fast_hot --at vsens=0.6 --at t_off=1,60 -j 6
MODES_ARGS_enable_long      := -j 5
MODES_ARGS_enable_settle    := --at t_short=$(SETTLE_SHORT_S) -j 5
MODES_ARGS_idle_move        := --corner tt,slow_cold -j 2
MODES_ARGS_idle_move_settle := --corner tt,slow_cold,fast_hot --at t_settle=$(SETTLE_S) -j 3
MODES_ARGS_brownout         := --corner tt,slow_cold,fast_hot --at vsens=0.6 -j 3
MODES_ARGS_large            := --corner tt,slow_cold --at vsens=0.3,1.0 --at big_amp=5m,20m --at big_freq=0.15,1 -j 4

build/modes/%.log: build/model/newton_clamp.osdi | merged
	@mkdir -p $(@D)
	$(MODES_SIM) $* $(MODES_ARGS_$*) --out build/modes/$* > $@ || true

# Trim population, 30 dice on the drawn leaves, collected in doc/population.csv
POPULATION_JOBS ?= 8
population: merged model plots
	@mkdir -p build
	$(SIGNOFF) sim benches/population/population.toml population -j $(POPULATION_JOBS) --out build/population > build/population.log || true
	$(PYTHON) -m saddle_watch.population_table doc/population.csv build/population/spec/population > build/population.summary
	cat build/population.summary
	$(PYTHON) -m saddle_watch.population_plot doc/population.csv doc/population.png \
		"30 dice, 27 C trim, sensor 0.6 V, tt, slow_cold and fast_hot (transistors, extracted amplifier)"

# The threshold bench's operating points across the sensor range, every
# corner and five draws, collected in doc/operating_points.csv. A failed
# point stays in the table and fails the target.
OPERATING_POINTS_JOBS ?= 4
operating-points: merged model
	@mkdir -p build
	$(SIGNOFF) sim benches/operating_points/operating_points.toml operating_points -j $(OPERATING_POINTS_JOBS) \
		--out build/operating_points > build/operating_points.log || true
	$(PYTHON) -m saddle_watch.operating_points_table doc/operating_points.csv \
		build/operating_points/spec/operating_points > build/operating_points.summary; \
	status=$$?; cat build/operating_points.summary; exit $$status

# Model records across the band at every corner, collected in doc/records.csv
RECORDS_JOBS ?= 2
records: merged model plots
	@mkdir -p build
	$(SIGNOFF) sim benches/records/records.toml records records_noise -j $(RECORDS_JOBS) --out build/records > build/records.log || true
	$(PYTHON) -m saddle_watch.records_table doc/records.csv doc/records.png build/records > build/records.summary
	cat build/records.summary

# AOUT's linear range at every corner and sensor level, the runs' figure
# lines in doc/linear_range.txt. A run without its figures fails the target.
LINEAR_RANGE_JOBS ?= 8
linear-range: merged model
	@mkdir -p build
	$(SIGNOFF) sim benches/records/records.toml linear_range --corner tt,slow_cold,fast_hot --at vsens=0.3,0.6,1.0 \
		-j $(LINEAR_RANGE_JOBS) --out build/linear_range > build/linear_range.log || true
	grep "^linear_range .*limited_low=" build/linear_range.log > doc/linear_range.txt || true
	cat doc/linear_range.txt
	@test $$(wc -l < doc/linear_range.txt) -eq 9 || (echo "linear-range: $$(wc -l < doc/linear_range.txt) of 9 runs gave their figures" >&2; exit 1)

# Trim sequence in one continuous model run, recorded in doc/trim_sequence.txt.
# A missed row still writes the record, then fails the target.
trim-sequence: merged model
	@mkdir -p build
	$(SIGNOFF) sim benches/trim_sequence/trim_sequence.toml trim_sequence --corner tt --out build/trim_sequence > build/trim_sequence.log; \
	status=$$?; cat build/trim_sequence.log; \
	$(PYTHON) -m saddle_watch.trim_sequence record build/trim_sequence.log doc/trim_sequence.txt && exit $$status

# Layout of the drawn leaves. The kit's PCell library writes preprocessed
# modules under the temporary folder by fixed names and removes them, so two
# builds at once (planted faults) need a folder each.
LEAVES := sw_amp sw_bias sw_window sw_cmp
gds:
	@mkdir -p build/tmp
	@set -e; for leaf in $(LEAVES); do TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/$$leaf.py; done

# The extractions of sw_bias, sw_window and sw_cmp as the sign-off writes
# them, with their parallel fingers merged, for the channel's configurations
# (doc/design_notes.rst, section 11.3). sw_amp keeps the sign-off's own,
# because the planted faults change its layout and a layout that does not
# match its schematic is not extracted.
MERGED := sw_bias sw_window sw_cmp
merged: gds
	@mkdir -p build/merged
	@set -e; for leaf in $(MERGED); do \
		$(SIGNOFF) extract signoff/$$leaf.toml $$leaf > build/merged/$$leaf.log; \
		$(SYSTEM_PYTHON) -m saddle_watch.merge_fingers build/extracted/$$leaf.spice build/merged/$$leaf.spice; \
	done

layout-png: gds
	@set -e; for leaf in $(LEAVES); do klayout -zz -rd leaf=$$leaf -r layout/render.py; done

# Behavioural model and the benches' Newton clamp, compiled for ngspice
model: build/model/saddle_watch.osdi build/model/newton_clamp.osdi

build/model/saddle_watch.osdi: model/saddle_watch.va
	@command -v openvaf >/dev/null || (echo "openvaf is not installed; the model needs it" >&2; exit 1)
	@mkdir -p $(@D)
	openvaf $< -o $@

build/model/newton_clamp.osdi: benches/newton_clamp.va
	@command -v openvaf >/dev/null || (echo "openvaf is not installed; the benches need it" >&2; exit 1)
	@mkdir -p $(@D)
	openvaf $< -o $@

# Tests
pytest:
	$(PYTHON) -m pytest -q tests

# Own LU.b measurement on every drawn leaf
lub: gds
	@set -e; for leaf in $(LEAVES); do $(PYTHON) layout/lu_b.py build/gds/$$leaf.gds $$leaf; done

# Every configuration runs, whatever the verdict of another. The channel's
# takes most of the time, so the others run beside it, each into a log of
# its own that is printed after it.
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
signoff: merged model
	@mkdir -p build; status=0; pids=""; \
	for config in $(OTHER_CONFIGS); do \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# Wall time of each bench of every configuration in the last sign-off run
bench-times:
	@status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); echo "---- $$name"; \
		$(PYTHON) -m saddle_watch.bench_times $$config build/signoff/$$name/spec || status=1; \
	done; exit $$status

# The bench times are printed whatever the verdict, and the verdict is kept.
test: pytest lub
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory bench-times || status=1; exit $$status

clean:
	rm -rf build
