# kanto-clock: the project's commands. `make demo` and `make test` are the two a newcomer needs.
#
#   make demo [FREQ=0.9961]   the whole transistor loop at tt, locking at FREQ GHz (0.80-1.00): progress,
#                             figures, and a lock-transient PNG in build/demo/
#   make test                 the modulator's bench and co-simulation check, then `signoff run
#                             signoff/kanto.toml` (every bench at every corner); fails on SIGNOFF FAIL
#                             or ERROR; prints signoff/pending
#   make deps                 the pinned PyPI packages of requirements.txt, in build/venv
#   make cosim                the modulator compiled for ngspice's d_cosim (tb/cosim.mk)
#   make tables               the kit's gm/ID and delay tables in docs/tables/ (tools/tables.py)

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
FREQ    ?= 0.9961
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps demo test tables clean

all: test

include tb/cosim.mk

deps: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

demo: deps
	@mkdir -p build/demo
	$(PYTHON) model/loop.py --freq $(FREQ) --corner tt --plot build/demo/lock_transient.png
	@echo "demo: lock transient in build/demo/lock_transient.png"

test: deps cosim dsm-test cosim-check
	@mkdir -p build
	@echo "test: signoff run signoff/kanto.toml (every bench at every corner; the whole-loop runs take the longest)"
	@signoff run signoff/kanto.toml -v > build/signoff.log 2>&1; status=$$?; cat build/signoff.log; \
	  echo "---- signoff/pending ----"; cat signoff/pending; \
	  last=$$(tail -n 1 build/signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] ;; *) echo "test: $$last" >&2; exit 1 ;; esac

tables: deps
	$(PYTHON) tools/tables.py

clean:
	rm -rf build
