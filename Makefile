# pyrite-chop: chopper instrumentation amplifier on IHP SG13G2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all sim test unit signoff crossings reset-off plots clean

all: test

# clocked bench at one corner: gain, input impedance, supply current, chopper-edge spikes
sim: layout
	signoff sim signoff/ccia.toml clocked --corner $(CORNER) --out build/sim

# drawn blocks: build/layout/BLOCK.gds from each block's KLayout script, and their pictures
# doc/BLOCK_layout.png; then the macro assembled from them (build/layout/ccia.gds, layout/ccia.py),
# its LEF (build/layout/ccia.lef: Magic's abstract, layout/lef.tcl, with each pin's direction and
# use added by layout/lef_pins.py) and its netlist for LVS (build/layout/ccia_lvs.sp: ip/ccia.sp
# without the wire-load estimates, the kit's cparasitic, which the kit's netgen setup ignores as not
# extractable and signoff's lvs refuses as ideal elements)
DRAWN := array ota cmfb bias rbias rrl
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-png
# The kit's PCell library writes its preprocessed PCell code to fixed names in TMPDIR and deletes
# them after loading, so two KLayout runs at once (sign-off builds faults side by side) collide:
# each run gets a folder of its own.
layout:
	@set -e; tmp=$$(mktemp -d); trap 'rm -rf "$$tmp"' EXIT; \
	for block in $(DRAWN); do TMPDIR=$$tmp $(KLAYOUT) -r layout/$$block.py; done; \
	TMPDIR=$$tmp $(KLAYOUT) -r layout/ccia.py
	@rm -f build/layout/ccia.lef
	$(MAGIC) layout/lef.tcl > build/layout/ccia.lef.log 2>&1 || (cat build/layout/ccia.lef.log; exit 1)
	$(PYTHON) layout/lef_pins.py build/layout/ccia.lef
	grep -v -i -w cparasitic ip/ccia.sp > build/layout/ccia_lvs.sp

layout-png: layout
	@set -e; tmp=$$(mktemp -d); trap 'rm -rf "$$tmp"' EXIT; \
	for block in $(DRAWN) ccia; do TMPDIR=$$tmp $(KLAYOUT) -rd cell=$$block -r layout/plot.py; done

# unit tests of the project's measurements and model, then the layout and sign-off of every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# ccia, the longest, runs beside the others (mostly single-threaded DRC, LVS and extraction); its
# log is printed when it ends
signoff: layout
	@mkdir -p build/logs; status=0; \
	signoff run signoff/ccia.toml > build/logs/ccia.log 2>&1 & ccia=$$!; \
	for config in $(filter-out signoff/ccia.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	wait $$ccia || status=1; \
	echo "== signoff run signoff/ccia.toml"; cat build/logs/ccia.log; exit $$status

# ripple_noreset at tt: both integrators lifted (design review E1; figures with _lift07 and _liftvdd)
# and rst never raised (R1; figures with _noreset); recorded in doc/notes/reset-off.md and
# doc/notes/rrl-common-mode.md
reset-off: layout
	signoff sim benches/crossings.toml ripple_noreset --corner tt --at=cases=3 --out build/reset-off

# the shortest benches at the crossings of the specification's ranges, outside sign-off;
# recorded in doc/crossings.md (skew -0.23 gives about 8 mV of OTA offset at ss_cold: the ripple
# bench prints the offset it ran with)
CROSSINGS := ss_hot,ff_low,ss_cold_bcs,ff_hot_wcs
crossings: layout
	@status=0; \
	signoff sim benches/crossings.toml stb clocked clocked20 ripple --corner $(CROSSINGS) -j 3 --out build/crossings/corners || status=1; \
	signoff sim benches/crossings.toml ripple --corner ss_cold --at=skew=-0.23 --out build/crossings/skew || status=1; \
	exit $$status

# generates the datasheet's plots (doc/*.png) and its results table in doc/datasheet.md from the
# last make signoff (build/signoff/ccia), running the sign-off of ccia first where there is none;
# the layout picture comes from make layout-png
build/signoff/ccia/report.json:
	$(MAKE) layout
	signoff run signoff/ccia.toml

plots: build/signoff/ccia/report.json
	$(PYTHON) doc/plots.py build/signoff/ccia

clean:
	rm -rf build
