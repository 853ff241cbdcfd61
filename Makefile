# ---------------------------------------------------------------------------
# Makefile   build, typical run, tests and sweeps
# ---------------------------------------------------------------------------

PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIG  := signoff/lastune.toml

include rtl/rtl.mk

.PHONY: all typical test pydeps signoff sweep layout gds clean
.DELETE_ON_ERROR:

all: typical

# whole amplifier at typical
typical: rtl layout
	$(SIGNOFF) sim $(CONFIG) cal --corner tt

# python packages first, so a bare machine passes too
test: rtl pydeps
	$(PYTHON) -m pytest -q

pydeps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)

# code sweep, outside CI
sweep: rtl layout
	$(PYTHON) -m lastune.sweep

# drawn core, GDS from the Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/pa_core.spice

gds: build/gds/pa_core.gds

build/gds/pa_core.gds: layout/pa_core.tcl layout/pa_bank.tcl layout/gds_fix.py
	rm -rf build/gds && mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pa_core.tcl > magic.log 2>&1
	$(PYTHON) layout/gds_fix.py build/gds/pa_core.gds build/gds/pa_core.gds

# Magic's netlist, matched to the schematic, with one instance a device
build/gds/pa_core.spice: build/gds/pa_core.gds layout/extract.toml cells/pa_core.spice lastune/fingers.py
	$(SIGNOFF) extract layout/extract.toml pa_core
	$(PYTHON) -m lastune.fingers build/extracted/pa_core.spice build/gds/pa_core.spice build/gds

clean:
	rm -rf build
