PYTHON ?= python3
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all views test check-layout signoff commit-views clean studies study-startup study-headroom study-operating-point study-hysteresis-shorted study-emitter-ratio study-startup-leg study-leakage study-release-fall study-fall-time study-fast-threshold

all: views signoff

views:
	$(KLAYOUT) -zz -r crisp_rail/build.py -rd root=$(CURDIR) -rd out=build

test:
	$(PYTHON) -m pip install --quiet "pytest==8.4.2"
	$(PYTHON) -m pytest -q -rx

LAYOUT_PAIRS = hbt_pair_1x8 hbt_pair_1x8_dummy hbt_pair_2x16
LAYOUT_RINGED = $(LAYOUT_PAIRS) ring_ptap_small ring_ntap_medium ring_ptap_large mos_row_pair mos_row_hv_switch mos_row_hv_stack mos_row_hv_wide

# guard rings first, so that a missing ring is reported even when the gradient test also fails
check-layout: views
	$(PYTHON) -m crisp_rail.checks.guard_ring $(LAYOUT_RINGED:%=build/gds/%.gds)
	$(PYTHON) -m crisp_rail.checks.gradient $(LAYOUT_PAIRS:%=build/gds/%.gds)

signoff: views
	signoff run signoff/primitives.toml
	signoff run signoff/supervisor.toml

# design-review studies of the supervisor, recorded in doc/studies
studies: study-startup study-headroom study-operating-point study-hysteresis-shorted study-emitter-ratio study-startup-leg study-leakage study-release-fall study-fall-time study-fast-threshold

study-startup: views
	$(PYTHON) benches/studies/run.py startup

study-headroom: views
	$(PYTHON) benches/studies/run.py headroom

study-operating-point: views
	$(PYTHON) benches/studies/run.py operating_point

study-hysteresis-shorted: views
	$(PYTHON) benches/studies/run.py hysteresis_shorted

study-emitter-ratio: views
	$(PYTHON) benches/studies/run.py emitter_ratio_1to1

study-startup-leg: views
	$(PYTHON) benches/studies/run.py startup_leg
	$(PYTHON) benches/studies/run.py startup_leg_1to1

study-leakage: views
	$(PYTHON) benches/studies/leakage.py

study-release-fall: views
	$(PYTHON) benches/studies/run.py release_fall

study-fall-time: views
	$(PYTHON) benches/studies/run.py fall_time

study-fast-threshold: views
	$(PYTHON) benches/studies/run.py fast_threshold

# the committed abstracts and netlists that signoff's rebuilt check compares
LIBRARY_CELLS = $(shell $(PYTHON) -c "from crisp_rail.catalog import CELLS; print(' '.join(c.name for c in CELLS))")

commit-views: views
	mkdir -p views/lef views/spice
	for cell in $(LIBRARY_CELLS); do cp build/lef/$$cell.lef views/lef/; cp build/spice/$$cell.spice views/spice/; done

clean:
	rm -rf build
