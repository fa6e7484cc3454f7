# ------------------------------------------------------------------------------
# Makefile    dufay-thermo build, conversion and checks
# ------------------------------------------------------------------------------

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON          ?= python3

.PHONY: all netlists layout layout-png convert check crossings clean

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

# ==============================================================================
# Crossings
# ==============================================================================
# Outside CI. Each block's shortest bench runs once at every crossing, without
# mismatch, and the logs stay in build/crossings. Every bench runs even when
# one fails. A run fails on a non-zero exit, on a log without the bench's
# figures and on any row that is not met, stretch rows included.

CROSSINGS_CONFIG := signoff/crossings/crossings.toml
CROSSINGS        := ss_cold ff_hot_low ss_cold_low_rc ff_hot_high_rc
CROSSINGS_JOBS   ?= 3
CROSSING_RUNS    := ref_startup:ramp_us=1 ref_loop: trim_range: comp_delay: comp_offset: comp_noise: \
                    adc_testmode:vin_frac=0.25,0.75 sensor_convert:temp=0,70

crossings: all
	mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
	  for run in $(CROSSING_RUNS); do \
	    bench=$${run%%:*}; at=$${run#*:}; \
	    log=build/crossings/$$corner.$$bench.log; \
	    echo "== $$corner $$bench $${at:+at $$at}"; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 -j $(CROSSINGS_JOBS) \
	      $${at:+--at $$at} > $$log 2>&1 || { status=1; echo "failed: $$log"; }; \
	    grep -q "^$$bench $$corner" $$log || { status=1; echo "no figures: $$log"; }; \
	    if grep "^row " $$log | grep -Eqv "^row [a-z_]*, met[ :]"; then status=1; echo "row not met: $$log"; fi; \
	    grep -E "^(row|$$bench )" $$log; \
	  done; \
	done; exit $$status

clean:
	rm -rf build

# ==============================================================================
# Logic flow
# ==============================================================================
# The SAR control through the stock OpenROAD flow into build/flow, then timed
# at both Liberty corners once routed.

.PHONY: flow

flow:
	bash flow/run.sh
