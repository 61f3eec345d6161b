# ----------------------------------------------------------------
# Makefile  saddle-watch benches, tests and sign-off
# ----------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/saddle_watch.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup typical blocks pytest signoff test clean

# Tools
setup:
	@command -v ngspice >/dev/null || (apt-get update && apt-get install -y ngspice)
	@command -v $(SIGNOFF) >/dev/null || (echo "signoff is not installed; the project needs it" >&2; exit 1)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

# Channel at the typical corner
typical:
	$(SIGNOFF) sim $(CONFIG) alarm --corner tt --at vsens=0.3
	$(SIGNOFF) sim $(CONFIG) threshold --corner tt --at vsens=0.6

# Block testbenches at the typical corner
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
blocks:
	@set -e; for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner tt; done

# Tests
pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: pytest signoff

clean:
	rm -rf build
