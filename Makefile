# ---------------------------------------------------------------------------
# Makefile   build, typical run, tests and sweeps
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lastune.toml

include rtl/rtl.mk

.PHONY: all typical test signoff sweep clean

all: typical

# whole amplifier at typical
typical: rtl
	$(SIGNOFF) sim $(CONFIG) cal --corner tt

test: rtl
	$(PYTHON) -m pytest -q

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# code sweep, outside CI
sweep: rtl
	$(PYTHON) -m lastune.sweep

clean:
	rm -rf build
