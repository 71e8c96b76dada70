PYTHON ?= python3
CONFIG := signoff/woosa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

GENERATED := benches/core.inc benches/array.inc benches/array_groups.inc benches/ties_conversion.inc benches/ties_leak.inc benches/ties_startup.inc benches/ties_cal.inc \
             benches/codes_random.inc benches/codes_top.inc benches/unit_sizing.sp

.PHONY: all build netlists sim test pytest stress sizing crossings noise-attempts plots clean

all: sim

include rtl/rtl.mk
include layout/layout.mk

build: netlists rtl layout

netlists: $(GENERATED)

$(GENERATED) &: benches/stimulus.py
	$(PYTHON) benches/stimulus.py

# whole-circuit run at one corner
sim: build
	signoff sim $(CONFIG) top --corner $(CORNER)

test: build
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pytest: build
	$(PYTHON) -m pytest -q tests

# the load-pair stress case of the calibration, recorded in doc/stress.rst
stress: build
	signoff sim $(CONFIG) cal_stress --corner $(CORNER)

clean:
	rm -rf build

# unit source sizing record of doc/sizing.md: rms over ten draws of each group's spread, at every corner
sizing: build
	@mkdir -p build
	for corner in typical slow_cold fast_hot; do \
	    signoff sim $(CONFIG) unit_sizing --corner $$corner --samples 10 >/dev/null || exit 1; \
	    $(PYTHON) -c 'import glob, re, sys; \
	        logs = glob.glob("build/signoff/woosa.sim.unit_sizing/spec/unit_sizing/*_sample_*/run.log"); \
	        found = [re.findall(r"(\w+)_sigma_pct = (\S+)", open(log).read()) for log in logs]; \
	        groups = sorted({name for pairs in found for name, _ in pairs}); \
	        [print(sys.argv[1], name, len(logs), "draws, rms sigma %.4f %%" % (sum(float(v) ** 2 for pairs in found for n, v in pairs if n == name) / len(logs)) ** 0.5) for name in groups]' $$corner; \
	done

# each block's shortest bench at the crossings of the specification's ranges, once, outside CI; the figures
# are recorded in doc/crossings.rst
CROSSINGS := slow_hot fast_hot_low_supply fast_cold slow_low_passives fast_high_passives
CROSSING_BENCHES := startup bias array leak settle cm cmfb cal power

crossings: build
	@mkdir -p build/crossings
	rm -f build/crossings/*
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 2>&1 | grep '^row' \
	            >> build/crossings/rows.txt; \
	        cat build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/run.log \
	            build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/post.log 2>/dev/null \
	            | grep -E '^[A-Za-z_][A-Za-z0-9_]* += +[-0-9.eE+]+ *$$' > build/crossings/$$bench.$$corner.txt; \
	    done; \
	done
	cat build/crossings/rows.txt

# unit source designs in the unit's headroom and their SQNR loss in the model, recorded in doc/noise.md; it
# reads the model bench's runs of the last signoff run
# (each signoff sim empties its run folder, so every corner's run is kept aside)
noise-attempts: build
	rm -rf build/noise_attempts && mkdir -p build/noise_attempts/unit_noise
	for corner in typical slow_cold fast_hot; do \
	    signoff sim $(CONFIG) unit_noise --corner $$corner >/dev/null || exit 1; \
	    cp -r build/signoff/woosa.sim.unit_noise/spec/unit_noise/$$corner build/noise_attempts/unit_noise/ || exit 1; \
	done
	$(PYTHON) model/noise_attempts.py build/signoff/woosa/spec build/noise_attempts

# the datasheet's curves, from the last signoff run
plots:
	$(PYTHON) doc/plots.py build/signoff/woosa
