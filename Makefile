# ------------------------------------------------------------------------------
# Makefile    dufay-thermo build, conversion and checks
# ------------------------------------------------------------------------------

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON          ?= python3

.PHONY: all netlists layout layout-png convert check datasheet-plots crossings trim-map trim \
        trim-mode-change trim-model clean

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
# Layout
# ==============================================================================
# One script a drawn cell writes its GDS and LEF abstract. The pictures in
# doc/ are committed, the GDS and LEF never are.

LAYOUT_CELLS := $(basename $(notdir $(filter-out layout/sky130.py layout/render.py,$(wildcard layout/*.py))))
LAYOUT_GDS   := $(LAYOUT_CELLS:%=build/layout/%.gds)
LAYER_PROPS   = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout: $(LAYOUT_GDS) build/extracted_reduced/pnp_sensor.spice

build/layout/%.gds: layout/%.py layout/sky130.py
	mkdir -p $(@D)
	$(PYTHON) $< $@ build/layout/$*.lef

# The sensor's rows simulate Magic's netlist without its couplings under
# 0.1 fF (design note 15.14).
build/extracted_reduced/%.spice: build/layout/%.gds scripts/extract_reduced.py spice/%.spice
	$(PYTHON) scripts/extract_reduced.py $* $< $@ 0.1

layout-png: $(LAYOUT_GDS) layout/render.py
	for cell in $(LAYOUT_CELLS); do \
	  klayout -zz -r layout/render.py -rd gds=build/layout/$$cell.gds \
	    -rd png=doc/$${cell}_layout.png -rd lyp=$(LAYER_PROPS) || exit 1; \
	done

# ==============================================================================
# Main job and checks
# ==============================================================================

# convert converts the sensor VBE once at tt and 27 C, and mid-scale in test
# mode for the converter offset, as the host does. It prints vbe_v, code,
# offset_lsb and the temperature that the map gives for code + 0.5 - offset.
# From a clean build it took 1 min 39 s of wall time (3 min 7 s of CPU), most
# of it in the two whole-circuit runs side by side on two cores.

CONVERT_OUT := build/convert

convert: all
	rm -rf $(CONVERT_OUT)
	mkdir -p $(CONVERT_OUT)
	signoff sim signoff/sensor.toml sensor_convert adc_testmode --corner tt --samples 0 \
	  --at temp=27 --at vin_frac=0.5 --at tclk_ns=6250 -j 2 --out $(CONVERT_OUT)/runs \
	  > $(CONVERT_OUT)/signoff.log 2>&1 || { cat $(CONVERT_OUT)/signoff.log; exit 1; }
	@$(PYTHON) scripts/convert_reading.py $(CONVERT_OUT)/runs $(CONVERT_OUT)/runs

check: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# ==============================================================================
# Datasheet plots
# ==============================================================================
# Made from the run folders of the last `signoff run signoff/sensor.toml`,
# which `make check` leaves in build/signoff/sensor. The PNGs in doc/ are
# committed.

datasheet-plots: scripts/plot_datasheet.py
	$(PYTHON) $< build/signoff/sensor doc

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
CROSSING_RUNS    := ref_startup:ramp_us=1 ref_loop: trim_range: supply_shift: wake: comp_delay: comp_offset: \
                    comp_noise: adc_testmode:vin_frac=0.25,0.75 sensor_convert:temp=0,70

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

# ==============================================================================
# Trim
# ==============================================================================
# trim-map simulates the typical part through signoff and copies the map into
# trim/ and the word curve into tests/cases/, where both are committed.

TRIM_MAP_RUN := build/signoff/sensor.sim.trim_map/spec/trim_map/tt

trim-map:
	mkdir -p build/trim
	signoff sim signoff/sensor.toml trim_map --corner tt --samples 0 -j 3 > build/trim/trim_map.log 2>&1 \
	  || { cat build/trim/trim_map.log; exit 1; }
	cat build/trim/trim_map.log
	cp $(TRIM_MAP_RUN)/vbe_map.csv trim/vbe_map.csv
	cp $(TRIM_MAP_RUN)/vbe_word_curve.csv tests/cases/vbe_word_curve.csv

# trim runs the procedure on the whole circuit at 30 C and the tester's 1.8 V,
# a transient for every reading, at each of TRIM_CORNERS in turn. The code
# files and results stay in build/trim/CORNER/.

TRIM_CORNERS ?= tt

trim: all
	mkdir -p build/trim
	@status=0; for corner in $(TRIM_CORNERS); do \
	  log=build/trim/$$corner.log; \
	  echo "== trim at $$corner"; \
	  signoff sim signoff/sensor.toml trim_circuit --corner $$corner --samples 0 \
	    --at temp=30 --at vdd=1.8 -j 3 > $$log 2>&1 || { status=1; echo "failed: $$log"; }; \
	  cat $$log; \
	done; [ $$status = 0 ] && $(PYTHON) benches/trim_circuit/summary.py $(TRIM_CORNERS)

# trim-mode-change converts two frames with TM falling just after sample falls.

trim-mode-change: all
	mkdir -p build/trim
	signoff sim signoff/sensor.toml trim_mode_change --corner tt --samples 0 --at temp=30 -j 3 \
	  > build/trim/mode_change.log 2>&1 || { cat build/trim/mode_change.log; exit 1; }
	cat build/trim/mode_change.log

# ==============================================================================
# Model
# ==============================================================================
# trim-model trims the model of the typical part at 30 C and 1.8 V, with its
# block runs at tt and no mismatch, and shows the trim figures.

MODEL_TRIM_RUN := build/signoff/sensor.sim.model_trim/spec/model_trim/tt
TRIM_FIGURES   := trim_offset_lsb trim_raw_code trim_word_computed trim_word_applied trim_residual_lsb

trim-model:
	mkdir -p build/model
	signoff sim signoff/sensor.toml model_trim --corner tt --samples 0 -j 1 > build/model/trim_model.log 2>&1 \
	  || { cat build/model/trim_model.log; exit 1; }
	@for name in $(TRIM_FIGURES); do \
	  grep -E "^$$name = " $(MODEL_TRIM_RUN)/command.log || { echo "no $$name in $(MODEL_TRIM_RUN)/command.log"; exit 1; }; \
	done

clean:
	rm -rf build

# ==============================================================================
# Logic flow
# ==============================================================================
# The SAR control through the stock OpenROAD flow into build/flow, then timed
# at both Liberty corners once routed.

# routed-netlist runs the flow and copies its routed netlist into flow/, where
# it is committed for the benches that read the logic's cells.

.PHONY: flow routed-netlist

flow:
	bash flow/run.sh

routed-netlist:
	bash flow/run.sh
	cp build/flow/sar_control_routed.v flow/sar_control_routed.v
