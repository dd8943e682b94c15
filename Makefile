VENV    := build/venv
PYTHON  := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps unit demo lock-tt model test tables clean

all: test

include tb/cosim.mk

deps: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

unit: deps
	python3 -m unittest discover -s tests

demo: deps
	@mkdir -p build/demo
	python3 benches/loop.py --demo --corner tt $(if $(FREQ),--freq $(FREQ)) --plot build/demo/lock_transient.png

model: deps
	@mkdir -p build/model
	python3 benches/model.py --corner $(or $(CORNER),tt) --plot-dir build/model

lock-tt: deps
	@mkdir -p build/lock-tt
	python3 benches/loop.py --full --corner tt --plot build/lock-tt/lock_transient.png

# signoff starts its runs in the order of the specification's rows, the ring's and monitor's eleven
# before the three whole-loop runs, the longest chain; with 16 workers all of them start at once, and
# the block benches' ngspice (nice 10) leaves the loop's runs their cores.
SIGNOFF_WORKERS ?= 16

# tb/cosim.mk's modulator check runs its Python from the venv, as the unit tests do
dsm-test: deps

# signoff's exit status is the verdict: 0 for PASS and OPEN, non-zero for FAIL and ERROR
test: unit cosim dsm-test cosim-check
	signoff run signoff/kanto.toml -v -j $(SIGNOFF_WORKERS)

tables: deps
	python3 tools/tables.py --corner all

clean:
	rm -rf build
