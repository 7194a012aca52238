# -----------------------------------------------------------------------------
# Makefile   Netlists, layout, sign-off and tests of the channel
# -----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SIZING   := designs/channel.toml
MAP      := build/place/dac_array.map
STIMULI  := build/stimuli/written
VENV     := build/venv
PYTHON   := $(VENV)/bin/python

.PHONY: all place netlist stimuli layout signoff test clean

all: netlist stimuli layout

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# -----------------------------------------------------------------------------
# Placement and netlists
# -----------------------------------------------------------------------------

place: $(MAP)

$(MAP) build/place/sizing.tcl &: $(SIZING) src/urbane/placement.py src/urbane/sizing.py $(VENV)/installed
	$(PYTHON) -m urbane place --sizing $(SIZING) --map $(MAP) --tcl build/place/sizing.tcl

netlist: $(MAP)
	$(PYTHON) -m urbane netlist --sizing $(SIZING) --map $(MAP) --out build/netlist

# -----------------------------------------------------------------------------
# Pulse stimuli
# -----------------------------------------------------------------------------

stimuli: $(STIMULI)

$(STIMULI): benches/pulse.toml src/urbane/stimuli.py $(VENV)/installed
	$(PYTHON) -m urbane stimuli --settings benches/pulse.toml --out build/stimuli
	touch $@

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

layout: build/gds/dac_array.gds

build/gds/dac_array.gds: layout/dac_array.tcl $(MAP) build/place/sizing.tcl
	mkdir -p build/gds build/mag
	cd build/mag && MAP=../../$(MAP) SIZING_TCL=../place/sizing.tcl \
	  OUT=../gds/dac_array.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/dac_array.tcl < /dev/null

# -----------------------------------------------------------------------------
# Sign-off and tests
# -----------------------------------------------------------------------------

signoff: netlist stimuli layout
	signoff run signoff/channel.toml

test: netlist stimuli
	$(PYTHON) -m pytest -q -p no:cacheprovider

clean:
	rm -rf build
