# aldlay: layouts, netlists and sign-off

PRIMITIVE_CELLS := mos_nhv_nf4 mos_phv_nf8 switch_nhv_400 switch_phv_400 pair_nhv_cc mirror_phv \
	mos_nhv_nf8_l10 mos_phv_nf16_l10 mos_phv_w05 mos_nhv_w05 stack_phv_7 ratio_nhv ratio_nhv_fold \
	pair_phv_cg ring_p_nmos ring_nw_nmos
CELLS := $(PRIMITIVE_CELLS) comparator
# cells with a schematic and no layout yet
SCHEMATIC_CELLS := first_stage active_diode rectifier
BENCHES := ron pair mirror comparator comparator_delay main

# the kit comes from the environment; stop before xschem is handed a path under /
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds the ihp-sg13g2 kit)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),)
$(error PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit (no ihp-sg13g2/libs.tech))
endif
endif

VENV := .venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LIBRARY := $(wildcard aldlay/*.py)

export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATIC_CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
DECKS := $(BENCHES:%=build/benches/%.spice)

.PHONY: all build signoff test rings kitrules clean
.DELETE_ON_ERROR:

all: build
	$(MAKE) signoff

build: $(VENV)/installed $(NETLISTS) $(LAYOUTS) $(DECKS)

signoff: $(VENV)/installed
	signoff run signoff/primitives.toml
	signoff run signoff/rectifier.toml

# matched cells must be common-centroid within 5 nm
test: build
	$(PYTHON) -m pytest -q
	$(PYTHON) -m aldlay.centroid --limit 5 build/gds/pair_nhv_cc.gds D1 D2
	$(PYTHON) -m aldlay.centroid --limit 5 build/gds/mirror_phv.gds IN OUT
	$(PYTHON) -m aldlay.centroid --limit 5 build/gds/ratio_nhv.gds DA DB
	$(PYTHON) -m aldlay.centroid --limit 5 build/gds/ratio_nhv_fold.gds DA DB
	$(PYTHON) -m aldlay.centroid --limit 5 build/gds/pair_phv_cg.gds SA SB
	$(MAKE) rings
	$(MAKE) kitrules
	$(MAKE) signoff

# guard rings and body ties of the built cells; RINGS_cell is the number of closed rings it holds,
# and RING_PITCH_cell the contact pitch in um of its rings where they are not drawn at the default.
# It reads the layouts and remakes none, so a fault that rebuilds one cell has it checked alone.
RING_CELLS := $(PRIMITIVE_CELLS) comparator
RINGS_ring_p_nmos := 1
RINGS_ring_nw_nmos := 2
RINGS_comparator := 2
rings: $(VENV)/installed
	@status=0; $(foreach cell,$(RING_CELLS),$(PYTHON) -m aldlay.ringcheck build/gds/$(cell).gds --rings $(or $(RINGS_$(cell)),0) \
		$(if $(RING_PITCH_$(cell)),--ring-pitch $(RING_PITCH_$(cell))) || status=1;) exit $$status

# our own LU.b and wide-line spacing figures of every built layout; the kit's deck still runs in signoff
kitrules: $(VENV)/installed
	$(PYTHON) -m aldlay.rules $(LAYOUTS)

$(VENV)/installed: pyproject.toml
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# cells that a schematic places, and theirs in turn
subcells = $(foreach cell,$(shell sed -n 's|^C {cells/\([A-Za-z0-9_]*\)\.sym}.*|\1|p' cells/$(1).sch),$(cell) $(call subcells,$(cell)))

.SECONDEXPANSION:

# A netlist holds the subcircuits of its sub-cells, so it is remade when their schematics or symbols change.
# xschem wants its user folder, and runs started together can fail without it.
build/netlist/%.spice: cells/%.sch $$(foreach cell,$$(call subcells,$$*),cells/$$(cell).sch cells/$$(cell).sym)
	mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set lvs_netlist 1; set top_subckt 1' -o $(@D) $<
	test -s $@

# a testbench finds the cell symbols from the repository root
build/benches/%.spice: benches/$$*/$$*.sch $(wildcard cells/*.sym cells/*.sch)
	mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) $<
	test -s $@

build/gds/%.gds: layout/%.py build/netlist/%.spice $(LIBRARY) | $(VENV)/installed
	$(PYTHON) $< build/netlist/$*.spice $@

# a picture of a layout for its note; the PNG is committed together with its generator
doc/%.png: build/gds/%.gds | $(VENV)/installed
	$(PYTHON) -m aldlay.picture $< $@

clean:
	rm -rf build
