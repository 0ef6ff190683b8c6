#-------------------------------------------------------------------------------
# Makefile   Umbel set-up, tests, benches and sign-off
#-------------------------------------------------------------------------------
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/umbel.toml
CORNER  := tt_027C_1v80
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup test recovery bench signoff lock clean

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
	signoff sim $(CONFIG) recovery --corner $(CORNER)

# any bench: make bench BENCH=wakeup CORNER=ss_000C_1v62
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build spec $(VENV)
