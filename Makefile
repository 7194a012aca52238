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

.PHONY: all place netlist stimuli layout guard_ring grid_layout signoff mc500 crossings size \
        size_front size_ci test clean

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

BLOCKS    := dac_array select_drivers code_select cascode_bias gain_hold output_stage
GRID_ENDS := smallest largest

layout: build/gds/channel.gds $(BLOCKS:%=build/gds/%.gds)

# $(call draw,GENERATOR,FOLDER,OUTPUTS) runs one generator on the map and
# sizing of a build folder. Magic leaves no GDS behind when a generator stops
# on an error.
define draw
	mkdir -p $(2)/gds $(2)/mag/$(1)
	rm -f $(2)/gds/$(1).gds $(2)/gds/$(1).pins $(2)/gds/$(1).plan
	cd $(2)/mag/$(1) && MAP=$(CURDIR)/$(2)/place/dac_array.map \
	  SIZING_TCL=$(CURDIR)/$(2)/place/sizing.tcl $(3) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(1).tcl < /dev/null
	test -f $(2)/gds/$(1).gds
endef

# The channel's generator draws every block again in its own run of Magic and
# writes its floorplan record beside the GDS.
CHANNEL_OUT = OUT=$(CURDIR)/$(1)/gds/channel.gds PLAN=$(CURDIR)/$(1)/gds/channel.plan
BLOCK_OUT   = OUT=$(CURDIR)/$(2)/gds/$(1).gds PINS=$(CURDIR)/$(2)/gds/$(1).pins

build/gds/channel.gds: layout/channel.tcl layout/common.tcl $(BLOCKS:%=layout/%.tcl) \
                       $(MAP) build/place/sizing.tcl
	$(call draw,channel,build,$(call CHANNEL_OUT,build))

# Each block's generator writes its GDS and a pins file of its port boxes.
build/gds/%.gds: layout/%.tcl layout/common.tcl $(MAP) build/place/sizing.tcl
	$(call draw,$*,build,$(call BLOCK_OUT,$*,build))
	test -f build/gds/$*.pins

# The committed sizing with the unit at the grid's least and greatest W and
# L, drawn in build/grid/END and checked in DRC and LVS as one channel cell,
# which holds every block
grid_layout: $(GRID_ENDS:%=build/grid/%/gds/channel.gds)
	for end in $(GRID_ENDS); do \
	  signoff run signoff/grid.toml --only drc,lvs -D unit=$$end || exit 1; \
	done

# Keep each end's sizing file, which the floorplan tests read.
.PRECIOUS: build/grid/%/channel.toml
build/grid/%/channel.toml: $(SIZING) src/urbane/optimise.py $(VENV)/installed
	$(PYTHON) -m urbane grid-sizing --end $* --out $@

build/grid/%/gds/channel.gds: build/grid/%/channel.toml layout/channel.tcl layout/common.tcl \
                              $(BLOCKS:%=layout/%.tcl)
	$(PYTHON) -m urbane place --sizing $< --map build/grid/$*/place/dac_array.map \
	  --tcl build/grid/$*/place/sizing.tcl
	$(PYTHON) -m urbane netlist --sizing $< --map build/grid/$*/place/dac_array.map \
	  --out build/grid/$*/netlist
	$(call draw,channel,build/grid/$*,$(call CHANNEL_OUT,build/grid/$*))

# The output stage's guard rings, checked in KLayout on the kit's layer map
guard_ring: build/gds/channel.gds
	klayout -b -r layout/guard_ring.py -rd gds=$< \
	  -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

# -----------------------------------------------------------------------------
# Sign-off and tests
# -----------------------------------------------------------------------------

signoff: netlist stimuli layout
	signoff run signoff/channel.toml -D sizing=$(SIZING)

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

# One Optuna search of fixed trial count and seed, more trials than the
# sampler's 10 random ones, resumed from its folder, then every figure of its
# best sizing measured again in fresh runs. A finalist is judged at
# phase_ratio_guard over SIZE_FINAL samples (doc/optimiser.md).
SIZE_TRIALS  := 40
SIZE_SEED    := 1
SIZE_SAMPLES := 40
SIZE_FINAL   := 200

size: $(VENV)/installed
	$(PYTHON) -m urbane size --folder build/size/search --trials $(SIZE_TRIALS) \
	  --seed $(SIZE_SEED) --samples $(SIZE_SAMPLES) --final-samples $(SIZE_FINAL) \
	  --workers $(JOBS) --best build/size/channel_best.toml --copy designs/channel_best.toml
	$(PYTHON) -m urbane remeasure --best build/size/search/best.json \
	  --folder build/size/remeasure --workers $(JOBS)

# The pymoo front of area against phase ratio, NSGA-II of fixed population,
# generations and seed in a folder of its own, every feasible candidate
# judged at the final samples
FRONT_POPULATION  := 8
FRONT_GENERATIONS := 4

size_front: $(VENV)/installed
	$(PYTHON) -m urbane size --method front --folder build/size/front \
	  --population $(FRONT_POPULATION) --generations $(FRONT_GENERATIONS) --seed $(SIZE_SEED) \
	  --samples $(SIZE_SAMPLES) --final-samples $(SIZE_FINAL) --workers $(JOBS)

# The smoke search of CI, no sizing result: two trials, the committed sizing
# first, through every stage once. The smoke's final stage takes SMOKE_FINAL
# samples in place of 200 to keep CI short. It passes when the committed
# sizing is feasible or misses phase_ratio_guard alone at the final stage,
# and fails naming the stage where it stops on any other row
# (doc/optimiser.md).
SMOKE_TRIALS  := 2
SMOKE_SEED    := 1
SMOKE_SAMPLES := 20
SMOKE_FINAL   := 40

size_ci: $(VENV)/installed
	$(PYTHON) -m urbane size --smoke --folder build/size/smoke --trials $(SMOKE_TRIALS) \
	  --seed $(SMOKE_SEED) --samples $(SMOKE_SAMPLES) --final-samples $(SMOKE_FINAL) \
	  --workers $(JOBS) --best build/size/smoke_best.toml

test: netlist stimuli layout $(GRID_ENDS:%=build/grid/%/gds/channel.gds)
	$(PYTHON) -m pytest -q -p no:cacheprovider

clean:
	rm -rf build
