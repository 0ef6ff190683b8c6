#-------------------------------------------------------------------------------
# Makefile   Umbel set-up, tests, benches and sign-off
#-------------------------------------------------------------------------------
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/umbel.toml
CORNER  := tt_027C_1v80
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup test recovery bench signoff plots lock clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# measure and fault tests
test: setup
	$(PYTHON) -m pytest -q tests

# main bench at the typical corner
recovery: setup
	signoff sim $(CONFIG) recovery --corner $(CORNER) --samples 0

# any bench: make bench BENCH=wakeup CORNER=ss_000C_1v62
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build spec $(VENV)

# datasheet plots from the typical corner
plots: setup
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	signoff sim $(CONFIG) recovery --corner $(CORNER) --samples 0 --out build/plots
	signoff sim $(CONFIG) wakeup --corner $(CORNER) --out build/plots-wakeup
	cp -r build/plots-wakeup/spec/wakeup build/plots/spec/
	$(PYTHON) doc/plots.py build/plots
