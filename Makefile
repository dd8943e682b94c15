VENV    := build/venv
PYTHON  := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps unit demo lock-tt powerup model logic logic-params crossings test tables clean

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

# the logic bench alone (Icarus and cocotb): the reset test, each block's cases and the top around the model
logic: deps
	python3 benches/logic.py $(if $(ONLY),--only $(ONLY))

# the logic bench's ring, pump and DTC tables: the model bench at each corner, then tools/logic_params.py
logic-params: deps
	for c in tt ss_hot ff_cold; do python3 benches/model.py --corner $$c > build/model_bench_$$c.log 2>&1 || exit 1; \
	  git rev-parse --short HEAD > build/model_bench/$$c/commit; done
	python3 tools/logic_params.py tt ss_hot ff_cold

# each block's shortest bench at the four crossings of the specification's ranges (signoff sim on a scratch
# copy of the configuration in build/crossings/); outside CI. BENCHES=loop runs the loop bench there too.
crossings: deps
	python3 tools/crossings.py $(BENCHES) -j $(or $(JOBS),3)

lock-tt: deps
	@mkdir -p build/lock-tt
	python3 benches/loop.py --full --corner tt --plot build/lock-tt/lock_transient.png

# the whole transistor deck at tt from power-up, the logic in co-simulation (DR4); outside CI, hours long.
# Counts shortened for this run to SEARCH 8 + 64 and KCAL 16 + 256 REF cycles (BIAS keeps 512); the
# product's are SEARCH 16 + 256 and KCAL 32 + 2048. Log and results in build/powerup/.
powerup: deps
	@mkdir -p build/powerup
	python3 benches/powerup.py --counts 512,8,64,16,256

# signoff starts its runs in the order of the specification's rows, the ring's and monitor's eleven
# before the three whole-loop runs, the longest chain; with 14 workers all of them start at once, the
# block benches' ngspice at nice 10. Each bench runs one ngspice at a time (KANTO_JOBS=1): with
# 40 processes on the 8 cores a whole-deck probe took 546 s of CPU against 70 s with about 8
# (loop_probe at tt in the stopped CI run of a9b4ebb, and the loop bench at 3d50951).
SIGNOFF_WORKERS ?= 14

# tb/cosim.mk's modulator check runs its Python from the venv, as the unit tests do
dsm-test: deps

# signoff's exit status is the verdict: 0 for PASS and OPEN, non-zero for FAIL and ERROR
test: unit cosim dsm-test cosim-check
	KANTO_JOBS=1 signoff run signoff/kanto.toml -v -j $(SIGNOFF_WORKERS)

tables: deps
	python3 tools/tables.py --corner all

clean:
	rm -rf build
