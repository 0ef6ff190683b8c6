#-------------------------------------------------------------------------------
# Makefile   Umbel set-up, tests, benches and sign-off
#-------------------------------------------------------------------------------
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/umbel.toml
CORNER  := tt_027C_1v80
JOBS    ?= 6
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup test layout layout-plots recovery bench signoff tables crossed crossed-wakeup mismatch model-records plots model-plots lock clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# measure and fault tests
test: setup
	$(PYTHON) -m pytest -q tests

# drawn blocks into build/gds, and their extraction with fingers merged
# into build/merged for the whole-loop benches
layout:
	$(PYTHON_EXE) layout/draw.py bias preamp
	signoff extract signoff/bias.toml bias
	signoff extract signoff/preamp.toml preamp
	mkdir -p build/merged
	python3 layout/merge.py build/extracted/bias.spice build/merged/bias.spice
	python3 layout/merge.py build/extracted/preamp.spice build/merged/preamp.spice

layout-plots: layout
	$(PYTHON_EXE) layout/plot.py build/gds/bias.gds doc/bias_layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/preamp.gds doc/preamp_layout.png

# main bench at the typical corner
recovery: setup layout
	signoff sim $(CONFIG) recovery --corner $(CORNER) --samples 0

# any bench: make bench BENCH=wakeup CORNER=ss_000C_1v62
bench: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup layout
	signoff run $(CONFIG)

# results tables of README.md and doc/datasheet.rst from the last umbel run
# REVISION names the commit of that run; the mismatch spread comes from
# make mismatch's runs where they exist
REVISION ?= $(shell git rev-parse --short HEAD)

tables:
	$(PYTHON) doc/tables.py build/signoff/umbel $(REVISION) $(wildcard build/mismatch)

# Crossings and mismatch take two to three hours of CPU each, so they stay
# out of CI and run on the schematic netlists. A run that prints no figure
# shows as 'no result' in the table.
CROSSED_CORNERS := tt_027C_1v80 $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' sweeps/crossed.toml | grep '_[0-9]*C_')
CROSSED_BENCHES := startup preamp downconv integrator upconv level recovery wakeup

crossed: setup layout
	rm -rf build/crossed && mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do echo $$corner $$bench; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'at=""; [ $$1 = wakeup ] && at="--at cin=10p --at t_final=215u"; \
	    signoff sim sweeps/crossed.toml $$1 --corner $$0 --samples 0 --schematic $$at --out build/crossed/$$0/$$1 \
	    > build/crossed/$$0-$$1.log 2>&1 || echo "failed: $$0 $$1"'
	$(PYTHON) sweeps/collect.py crossed build/crossed doc/crossed.rst

# the wake-up at 10 pF alone over the same crossings, through the fast start.
# With the passives high the ramp ends up to 190 us into the run, so here and
# in make crossed the final value is taken later than in the sign-off rows.
crossed-wakeup: setup layout
	rm -rf build/crossed_wakeup && mkdir -p build/crossed_wakeup
	for corner in $(CROSSED_CORNERS); do echo $$corner; done | \
	  xargs -P $(JOBS) -n 1 sh -c 'signoff sim sweeps/crossed.toml wakeup --corner $$0 --samples 0 --schematic --at cin=10p --at t_final=215u \
	    --out build/crossed_wakeup/$$0/wakeup > build/crossed_wakeup/$$0-wakeup.log 2>&1 || echo "failed: $$0 wakeup"'
	$(PYTHON) sweeps/collect.py crossed build/crossed_wakeup doc/crossed_wakeup.rst wakeup

mismatch: setup layout
	rm -rf build/mismatch && mkdir -p build/mismatch
	for run in tt_027C_1v80:recovery tt_027C_1v80:downconv tt_027C_1v80:integrator tt_027C_1v80:upconv tt_027C_1v80:chop tt_027C_1v80:chopgain \
	           ss_000C_1v62:recovery ss_000C_1v62:downconv ss_000C_1v62:integrator ss_000C_1v62:upconv; do \
	  corner=$${run%:*}; bench=$${run#*:}; \
	  signoff sim sweeps/crossed.toml $$bench --corner $$corner --samples 30 --schematic -j $(JOBS) --out build/mismatch/$$corner/$$bench \
	    > build/mismatch/$$corner-$$bench.log 2>&1 || echo "failed: $$corner $$bench"; done
	$(PYTHON) sweeps/collect.py mismatch build/mismatch doc/mismatch.rst

# model records at the three corners: linearity to 500 fF, recovery from 0.5
# to 20 MHz at 1, 5 and 10 pF, and resolution against the averaging band
MODEL_CORNERS := tt_027C_1v80 ss_000C_1v62 ff_085C_1v98

model-records: setup layout
	rm -rf build/model && mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner > build/model/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) -m model record doc/model.rst $(foreach corner,$(MODEL_CORNERS),build/model/$(corner)/spec/model/$(corner))

lock:
	signoff lock

clean:
	rm -rf build spec $(VENV)

# datasheet plots from the typical corner
plots: setup layout
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	signoff sim $(CONFIG) recovery --corner $(CORNER) --samples 0 --out build/plots
	signoff sim $(CONFIG) wakeup --corner $(CORNER) --out build/plots-wakeup
	cp -r build/plots-wakeup/spec/wakeup build/plots/spec/
	$(PYTHON) doc/plots.py build/plots

# model plots from the runs of make model-records
model-plots: setup
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) doc/model_plots.py build/model
