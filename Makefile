# pyrite-chop: chopper instrumentation amplifier on IHP SG13G2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all sim test unit signoff crossings reset-off plots clean

all: test

# clocked bench at one corner: gain, input impedance, supply current
sim:
	signoff sim signoff/ccia.toml clocked --corner $(CORNER)

# unit tests of the project's measurements and model, then sign-off of every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# ripple bench with rst never raised (design review R1); recorded in doc/notes/reset-off.md
reset-off:
	signoff sim signoff/ccia.toml ripple_noreset --corner tt

clean:
	rm -rf build
