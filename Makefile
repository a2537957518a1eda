export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
PYTHON ?= python3
# python with the klayout module, for the layout scripts
PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: all layout extracted logic loop loop-full vco pump compensator preset pfd powerup model logic-bench noise crossings measure-tests signoff test clean

CORNER ?= tt
# runs that the sign-off makes side by side: CI must pass on a 2-core machine, and on a machine with more
# cores busy the same runs cost up to twice the CPU time
SIGNOFF_JOBS ?= 2

all: logic layout

# drawn cells, each from its own script into build/gds
LAYOUT_CELLS = ring bandbank

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(PYTHON_EXE) $<

# the sign-off tool's extraction of the drawn cells, with each MOS's fingers joined into one device
extracted: layout
	signoff extract signoff/osc.toml -D merged= $(LAYOUT_CELLS)
	$(PYTHON) layout/merge_fingers.py $(LAYOUT_CELLS)

logic:
	$(MAKE) -C rtl logic

# settling run and ten-cycle transistor run, as in CI
loop: logic
	signoff sim signoff/pll.toml loop --corner $(CORNER)

# whole transistor loop through lock and the gate opening, outside CI (hours of CPU time a corner)
loop-full: logic
	$(PYTHON) bench/loop.py full --corner $(CORNER) $(if $(STEP),--step $(STEP))

vco pump compensator preset pfd powerup: logic
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# characterisation, fit and the real-number model around the logic (jitter at slow only)
model: logic
	signoff sim signoff/pll.toml model --corner $(CORNER)

# self-checking logic bench around the model, and the reset test in Icarus
logic-bench: logic
	signoff sim signoff/pll.toml logic

# noise budget by hand, with the plan's nominal loop; rewrites the phase-noise plot
noise:
	$(PYTHON) bench/noise.py --corner slow --plot doc/phase_noise_slow.png

# each block bench once at the crossing corners, outside CI (about 45 CPU minutes, two runs at a time)
crossings: logic
	$(PYTHON) bench/crossings.py

measure-tests:
	$(PYTHON) -m pytest -q tests

signoff: logic extracted
	status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config -j $(SIGNOFF_JOBS) || status=$$?; \
	done; exit $$status

# build, measurement tests, then the whole sign-off; the pending list is printed either way
test: logic extracted measure-tests
	status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config -j $(SIGNOFF_JOBS) || status=$$?; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
