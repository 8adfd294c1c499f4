PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
KLAYOUT := klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Magic, run by signoff, crashes without a HOME, so an empty one gets a folder in the build tree
ifeq ($(HOME),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
endif

SIZES := design/driver.toml gigdrive/sizes.py gigdrive/files.py

.PHONY: design test netlist board layout picture environment datasheet linearity-plots predictions clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

environment: $(VENV)/installed

cells/driver.spice: $(SIZES) gigdrive/netlist.py gigdrive/spice.py $(VENV)/installed
	$(VENV_PYTHON) -m gigdrive.netlist

# a fresh copy that sign-off compares with the committed netlist
build/cells/driver.spice: $(SIZES) gigdrive/netlist.py gigdrive/spice.py $(VENV)/installed
	mkdir -p build/cells
	$(VENV_PYTHON) -m gigdrive.netlist --output $@

# the board's match, from the schematic at the match corner
BOARD_INPUTS := cells/driver.spice design/specification.toml benches/match.sp gigdrive/match.py gigdrive/loadline.py gigdrive/sim.py gigdrive/specification.py

benches/board.inc: $(BOARD_INPUTS) $(VENV)/installed
	$(VENV_PYTHON) -m gigdrive.match

# a fresh copy that sign-off compares with the committed board
build/benches/board.inc: $(BOARD_INPUTS) $(VENV)/installed
	$(VENV_PYTHON) -m gigdrive.match --output $@ --work build/match

# the kit's layer properties and the rule values that its PCells read
KIT_LAYERS := $(KLAYOUT_PATH)/tech/sg13g2.lyp
KIT_RULES := $(KLAYOUT_PATH)/python/sg13g2_pycell_lib/sg13g2_tech.json

build/gds/driver.gds build/gds/driver_wires.toml &: $(SIZES) layout/driver.py $(KIT_LAYERS) $(KIT_RULES)
	$(KLAYOUT) -zz -r layout/driver.py

doc/driver.png: build/gds/driver.gds layout/png.py $(KIT_LAYERS)
	$(KLAYOUT) -zz -r layout/png.py

netlist: cells/driver.spice build/cells/driver.spice

board: benches/board.inc build/benches/board.inc

layout: build/gds/driver.gds

picture: doc/driver.png

# main job: sizes and match, netlists, layout checked and extracted, predictions against simulation
design: netlist layout
	$(VENV_PYTHON) -m gigdrive size
	signoff run signoff/driver.toml --only drc,lvs,pex
	$(VENV_PYTHON) -m gigdrive report

# every test, then the sign-off, whose last line decides
test: build/cells/driver.spice build/benches/board.inc layout
	$(VENV_PYTHON) -m pytest -q tests
	signoff run signoff/driver.toml

# row tables of the datasheet, after both sign-off runs at a clean commit
datasheet:
	$(VENV_PYTHON) -m gigdrive.datasheet --document doc/driver.md \
		--run "commit $$(git rev-parse --short HEAD), \`signoff run signoff/driver.toml\`"
	$(VENV_PYTHON) -m gigdrive.datasheet --document doc/driver.md --heading "## Crossings" \
		--report build/signoff/driver_crossings/report.json \
		--values build/signoff/driver_crossings/spec/values.csv --config signoff/driver_crossings.toml \
		--run "commit $$(git rev-parse --short HEAD), \`signoff run signoff/driver_crossings.toml\`"

# gain, AM-PM and two-tone spectrum of the tt linearity run, after a sign-off run
linearity-plots:
	$(VENV_PYTHON) -m gigdrive.plots linearity --data build/signoff/driver/spec/linearity/tt/linearity.dat \
		--output-folder doc

# prediction report with its plots, at a clean commit
predictions:
	$(VENV_PYTHON) -m gigdrive report --document doc/predictions.md \
		--run "commit $$(git rev-parse --short HEAD), \`python -m gigdrive report\`"

clean:
	rm -rf build
