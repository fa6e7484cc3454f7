# ------------------------------------------------------------------------------
# Makefile    dufay-thermo build, conversion and checks
# ------------------------------------------------------------------------------

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON          ?= python3

.PHONY: all netlists layout layout-png convert check clean

all: cosim netlists layout

include Makefile.cosim

# ==============================================================================
# Generated netlists
# ==============================================================================
# The committed netlists must equal what their scripts type out.

netlists: build/netlists/cap_dac.spice build/netlists/pnp_sensor.spice
	cmp build/netlists/cap_dac.spice spice/cap_dac.spice
	cmp build/netlists/pnp_sensor.spice spice/pnp_sensor.spice

build/netlists/cap_dac.spice: scripts/gen_cap_dac.py scripts/spice_lines.py
	mkdir -p $(@D)
	$(PYTHON) $< $@

build/netlists/pnp_sensor.spice: scripts/gen_pnp_sensor.py scripts/spice_lines.py
	mkdir -p $(@D)
	$(PYTHON) $< $@

# ==============================================================================
# Comparator layout
# ==============================================================================

LAYOUT_GDS := build/layout/comparator.gds
LAYER_PROPS = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/comparator.py
	mkdir -p $(@D)
	$(PYTHON) $< $@

# The picture in doc/ is committed, the GDS never is.
layout-png: $(LAYOUT_GDS) layout/render.py
	klayout -zz -r layout/render.py -rd gds=$(LAYOUT_GDS) \
	  -rd png=doc/comparator_layout.png -rd lyp=$(LAYER_PROPS)

# ==============================================================================
# Main job and checks
# ==============================================================================

convert: all
	signoff sim signoff/sensor.toml sensor_convert --corner tt | tee build/convert.log
	@grep -E '^(vbe_v|code) ' build/convert.log

check: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
