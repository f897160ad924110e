PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/mamut_edge.toml
# longest first, so that the short ones fill in behind them
BENCHES := pattern jitter width model trim trim_setup one_pulse pulse pm_powerup pm_timing sleep filter
JOBS ?= $(shell nproc)

.PHONY: all setup tables typical check test clean crossings layout plots

all: typical

# python packages, once per change of requirements.txt
setup: build/setup.done

build/setup.done: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

tables: build/tables/done

build/tables/done: sizing/tables.py measure/raw.py measure/figures.py signoff/mamut_edge.limits.toml | build/setup.done
	$(PYTHON) sizing/tables.py --out build/tables
	touch $@

benches/pattern_data.inc: benches/pattern_source.py measure/bench.py
	$(PYTHON) -m benches.pattern_source > $@

layout: build/extracted/core_merged.spice

build/gds/core.gds: layout/core.py | build/setup.done
	mkdir -p build/gds
	$(PYTHON) layout/core.py $@

# Magic writes a device a finger; the merged netlist joins them with m and mult and simulates as the drawn fingers
build/extracted/core_merged.spice: build/gds/core.gds layout/merge.py spice/core.sp spice/switches.sp spice/combiner.sp spice/driver.sp spice/trim.sp
	$(SIGNOFF) extract signoff/core.toml core --to build/extracted
	$(PYTHON) layout/merge.py build/extracted/core.spice $@

doc/core_layout.png: build/gds/core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

typical: setup tables layout benches/pattern_data.inc
	rm -rf build/typical && mkdir -p build/typical
	@$(MAKE) --no-print-directory -j $(JOBS) $(BENCHES:%=build/typical/%.txt)
	@$(PYTHON) -m measure.typical build/typical $(BENCHES)

# one bench a worker on one core; signoff sim exits 1 on a missed row as on an error, and the table tells them apart
# the width bench's 30 mismatch samples take about 11 min on one core (21 to 27 s each in the CI run of 52391a8), so it runs on every core, shared until the rest end
CORES_width = $(JOBS)

build/typical/%.txt:
	@echo "signoff sim $* at tt"
	@$(SIGNOFF) sim -j $(or $(CORES_$*),1) $(MAIN) $* --corner tt > $@ 2>&1; echo $$? > build/typical/$*.exit

comma := ,
PLOT_CORNERS := tt,ss_hot,ff_hot
PULSE_RAW := build/signoff/mamut_edge.sim.pulse/spec/pulse/tt/pulse.raw
MODEL_JSON := $(foreach corner,$(subst $(comma), ,$(PLOT_CORNERS)),build/signoff/mamut_edge.sim.model/spec/model/$(corner)/model.json)

# datasheet plots: the pulse testbench at tt with the extracted core, and the model testbench's parameters
plots: layout
	$(SIGNOFF) sim $(MAIN) pulse --corner tt
	$(SIGNOFF) sim $(MAIN) model --corner $(PLOT_CORNERS)
	$(PYTHON) -m model.plots --limits signoff/mamut_edge.limits.toml \
	  --pulse $(PULSE_RAW) --pulse-corner tt --pulse-netlist extracted \
	  --model $(MODEL_JSON) --efficiency 0.15 --out doc

CROSSING_CORNERS := ff_low_hot sf fs ss_cap_low ff_cap_high
CROSSING_BENCHES := pulse sleep filter one_pulse

# outside CI: one bench a worker, since signoff sim empties its bench's run folder; nominal runs, the mismatch rows stay in CI
# the trim sweep runs at ff and ss with 1.62 V and 70 C, and the sleep testbench at every code at ff_hot; their records are
# copied out of the run folder, which the next run of the same bench empties
crossings: layout
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSING_CORNERS); do \
	      $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$$bench-$$corner.txt 2>&1; \
	    done ) & \
	done; \
	( for corner in ff_low_hot ss_hot; do \
	    $(SIGNOFF) sim crossings/crossings.toml trim --corner $$corner --samples 0 > build/crossings/trim-$$corner.txt 2>&1; \
	    cp build/signoff/crossings.sim.trim/spec/trim/$$corner/trim_sweep.json build/crossings/trim-$$corner.json; \
	  done ) & \
	( $(SIGNOFF) sim crossings/crossings.toml trim_sleep --corner ff_hot --samples 0 > build/crossings/trim_sleep-ff_hot.txt 2>&1; \
	  cp build/signoff/crossings.sim.trim_sleep/spec/trim_sleep/ff_hot/trim_sleep.json build/crossings/trim_sleep-ff_hot.json ) & \
	wait
	$(PYTHON) crossings/table.py build/crossings doc/crossings.md

# the configurations run side by side, each into its own log, printed whole once both have ended
check: setup test tables layout
	@rm -rf build/check && mkdir -p build/check
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "signoff run $$config"; \
	  ( $(SIGNOFF) run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.exit ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.exit 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
