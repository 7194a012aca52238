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
JOBS     ?= 2

.PHONY: all place netlist stimuli layout guard_ring signoff mc500 crossings size size_ci test clean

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

BLOCKS := dac_array select_drivers code_select cascode_bias gain_hold output_stage

layout: build/gds/channel.gds $(BLOCKS:%=build/gds/%.gds)

# The channel's generator draws every block again in its own session. Magic
# leaves no GDS behind when a generator stops on an error.
build/gds/channel.gds: layout/channel.tcl layout/common.tcl $(BLOCKS:%=layout/%.tcl) \
                       $(MAP) build/place/sizing.tcl
	mkdir -p build/gds build/mag/channel
	rm -f $@
	cd build/mag/channel && MAP=$(CURDIR)/$(MAP) SIZING_TCL=$(CURDIR)/build/place/sizing.tcl \
	  OUT=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/channel.tcl < /dev/null
	test -f $@

# Each block's generator writes its GDS and a pins file of its port boxes.
build/gds/%.gds: layout/%.tcl layout/common.tcl $(MAP) build/place/sizing.tcl
	mkdir -p build/gds build/mag/$*
	rm -f $@ build/gds/$*.pins
	cd build/mag/$* && MAP=$(CURDIR)/$(MAP) SIZING_TCL=$(CURDIR)/build/place/sizing.tcl \
	  OUT=$(CURDIR)/build/gds/$*.gds PINS=$(CURDIR)/build/gds/$*.pins \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null
	test -f $@ && test -f build/gds/$*.pins

# The output stage's guard rings, checked in KLayout on the kit's layer map
guard_ring: build/gds/channel.gds
	klayout -b -r layout/guard_ring.py -rd gds=$< \
	  -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

# -----------------------------------------------------------------------------
# Sign-off and tests
# -----------------------------------------------------------------------------

signoff: netlist stimuli layout
	signoff run signoff/channel.toml

# 500 mismatch samples of the dnl bench on the extracted channel, and the first
# 40 again on three copies of it with the devices listed in other orders
mc500: netlist stimuli layout
	signoff run signoff/channel.toml --only drc,lvs,pex
	$(PYTHON) -m urbane mc500 --netlist build/signoff/channel/netlists/channel.spice \
	  --samples 500 --redraws 3 --redraw-samples 40 --jobs $(JOBS) --report doc/mc500.md \
	  --origin "signoff run signoff/channel.toml --only drc,lvs,pex on commit $$(git rev-parse --short HEAD)"

# The corners that CI does not run, on the sign-off's extracted channel
crossings: netlist stimuli layout
	signoff run signoff/channel.toml --only drc,lvs,pex
	$(PYTHON) -m urbane crossings --netlist build/signoff/channel/netlists/channel.spice \
	  --folder build/crossings --doc doc/crossings.md --workers $(JOBS)

# -----------------------------------------------------------------------------
# Sizing search
# -----------------------------------------------------------------------------

# One Optuna search of fixed trial count and seed, resumed from its folder,
# then every figure of its best sizing measured again in fresh runs.
SIZE_TRIALS  := 8
SIZE_SEED    := 1
SIZE_SAMPLES := 40

size: $(VENV)/installed
	$(PYTHON) -m urbane size --folder build/size/search --trials $(SIZE_TRIALS) \
	  --seed $(SIZE_SEED) --samples $(SIZE_SAMPLES) --workers $(JOBS) \
	  --best build/size/channel_best.toml --copy designs/channel_best.toml
	$(PYTHON) -m urbane remeasure --best build/size/search/best.json \
	  --folder build/size/remeasure --workers $(JOBS)

# The smoke search of CI: every stage runs once on the committed sizing, which
# it must find feasible, at ff_hot, the worst corner of the pulse and gain hold
# rows after extraction. 20 samples is the least count at which the committed
# sizing's phase ratio meets its row (doc/optimiser.md).
SMOKE_TRIALS  := 2
SMOKE_SEED    := 1
SMOKE_SAMPLES := 20
SMOKE_CORNERS := ff_hot

size_ci: $(VENV)/installed
	$(PYTHON) -m urbane size --smoke --folder build/size/smoke --trials $(SMOKE_TRIALS) \
	  --seed $(SMOKE_SEED) --samples $(SMOKE_SAMPLES) --corners $(SMOKE_CORNERS) \
	  --workers $(JOBS) --best build/size/smoke_best.toml

test: netlist stimuli layout
	$(PYTHON) -m pytest -q -p no:cacheprovider

clean:
	rm -rf build
