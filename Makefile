# WEAL: design points, netlists, benches and layouts, then the tests and both sign-off runs.
PYTHON_EXE ?= /opt/eda/bin/python3
REBUILT := build/rebuilt

# WEAL runs in the active virtual environment, or else in its own under build/venv, made from the
# first python3 on PATH. signoff starts the slice bench's post script as python3, so that
# environment's bin folder goes first on PATH for every recipe.
ifdef VIRTUAL_ENV
VENV := $(VIRTUAL_ENV)
READY :=
else
VENV := build/venv
READY := $(VENV)/installed
endif
PYTHON := $(abspath $(VENV))/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

NETLISTS := $(REBUILT)/netlists/ldd_lfd_slice.spice $(REBUILT)/netlists/ldd_hfd.spice $(REBUILT)/netlists/ldd_lfd.spice \
	$(REBUILT)/netlists/ldd_sky130.spice \
	$(addprefix $(REBUILT)/benches/sky130/,slice.spice tran.spice tran_low.spice codes.spice dc.spice ac.spice)
GENERATED := $(REBUILT)/weal/data/sky130_units.csv $(REBUILT)/designs/sky130.toml $(NETLISTS)
LAYOUT := build/mag/ldd_lfd_slice.mag build/mag/ldd_hfd.mag build/mag/ldd_lfd.mag build/mag/ldd_sky130.mag
MERGED := build/merged/ldd_lfd_slice.spice build/merged/ldd_hfd.spice build/merged/ldd_lfd.spice \
	build/merged/ldd_sky130.spice

.PHONY: all venv test pytest checks signoff clean

all: $(GENERATED) $(LAYOUT) $(MERGED)

venv: $(READY)

build/venv/installed: pyproject.toml
	python3 -m venv build/venv
	build/venv/bin/python -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# each generator runs from the committed inputs, so a rebuilt file differs only where its own step does
$(REBUILT)/weal/data/sky130_units.csv: weal/characterize.py weal/spice.py weal/kits/sky130.toml signoff/ldd_sky130.limits.toml | $(READY)
	$(PYTHON) -m weal characterize --kit sky130 --out $@

$(REBUILT)/designs/sky130.toml: weal/equations.py weal/hfd.py weal/inbuf.py weal/lfd.py weal/size.py weal/targets.toml weal/data/sky130_units.csv benches/vcsel.spice | $(READY)
	$(PYTHON) -m weal size --kit sky130 --out $@

$(NETLISTS) &: designs/sky130.toml weal/netlist.py weal/bench.py weal/dc.py weal/ac.py $(wildcard weal/templates/*.j2) | $(READY)
	$(PYTHON) -m weal netlist --kit sky130 --out $(REBUILT)

# the HFD writer draws what weal netlist renders, so it follows the templates too; the LFD array's rows and the
# wiring's current come from weal/targets.toml, the current densities from the kit's file, and the gate loads
# that size the data wiring from the unit-device table
build/mag/%.mag: designs/sky130.toml weal/targets.toml weal/kits/sky130.toml weal/data/sky130_units.csv $(wildcard weal/layout/*.py) weal/netlist.py $(wildcard weal/templates/*.j2) | $(READY)
	$(PYTHON) -m weal layout --kit sky130 --cell $*

# the top cell places the built blocks and reads their sizes and ports
build/mag/ldd_sky130.mag: build/mag/ldd_lfd.mag build/mag/ldd_hfd.mag

# signoff's own Magic extraction, with the parallel fingers merged so the slice bench takes about
# 30 s a corner instead of 8.5 minutes; signoff matches it against the schematic and Magic's
# capacitance again
build/merged/%.spice: build/mag/%.mag netlists/%.spice weal/merge.py | $(READY)
	signoff extract signoff/ldd_sky130.toml $* -D extracted= --out build/signoff/extract/$*
	$(PYTHON) -m weal.merge build/extracted/$*.spice $* $@

test: all pytest checks signoff

pytest: | $(READY)
	$(PYTHON) -m pytest -q

# our own layout checks: guard rings (KLayout), common centroid of the mirror row, of the HFD groups
# and of every mirror in the LFD's array
checks: $(LAYOUT)
	$(PYTHON_EXE) -m weal.checks.guardring build/gds/ldd_lfd_slice.gds ldd_lfd_slice
	$(PYTHON_EXE) -m weal.checks.guardring build/gds/ldd_lfd.gds ldd_lfd
	$(PYTHON) -m weal.checks.centroid build/layout/ldd_lfd_slice.place.json
	$(PYTHON) -m weal.checks.centroid build/layout/ldd_hfd.place.json
	$(PYTHON) -m weal.checks.centroid build/layout/ldd_lfd.place.json

signoff: all
	signoff run signoff/ldd_sky130.toml
	signoff run signoff/ldd_sg13g2.toml

clean:
	rm -rf build
