# ---------------------------------------------------------------------------
# Makefile   build, typical run, tests and sweeps
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lastune.toml

include rtl/rtl.mk

.PHONY: all typical test pydeps signoff sweep clean

all: typical

# whole amplifier at typical
typical: rtl
	$(SIGNOFF) sim $(CONFIG) cal --corner tt

# python packages first, so a bare machine passes too
test: rtl pydeps
	$(PYTHON) -m pytest -q

pydeps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# code sweep, outside CI
sweep: rtl
	$(PYTHON) -m lastune.sweep

clean:
	rm -rf build
