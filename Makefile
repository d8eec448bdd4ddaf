# dewfall-synth: build, benches and checks.
# make loop      the main job: the loop bench at typical (preset band, settling run, ten transistor cycles)
# make search    the loop bench with the band search on transistors first; fails unless it
#                chooses the bench's preset band (CORNER=ss for the slow corner)
# make test      the project's tests, then the whole sign-off run (the README's test command)
# make osc       the oscillator bench at typical
# make bench B=x one bench at typical (ring, div, outbuf, osc, loop, blocks, margin, logic)
# make logic     the logic bench (cocotb around the time model, Icarus reset test)
# make flow      the logic through the stock ORFS flow, slack and route violations (build/flow)
# make plots     tuning curves and lock transient plots from fresh typical runs
# make wires2    blocks, margin and loop (tt) at doubled wire load, then doc/wires2.md beside
#                the last whole sign-off run (build/signoff/dewfall/spec)
# make crossings block decks and the osc bench at the specification's crossings, outside CI
#                (doc/crossings.md)
# make flicker   the jitter at a blocks bench point with BSIM-CMG's flicker parameters x1, x10
#                and x30, outside CI (POINT, a blocks point's folder; build/flicker/flicker.md)
# make phase-noise  doc/plots/phase_noise_CORNER.png from a blocks bench point (POINT)
# make r3step    the whole IP on transistors through a top-band step in lock at ss 110 C (design
#                review R3), outside the sign-off run: about an hour of one core (build/r3step)

CONFIG  := signoff/dewfall.toml
CORNER  ?= tt
POINT   ?= build/signoff/dewfall/spec/blocks/ss_temp_110
PYTHON  ?= python3
export TMPDIR := /tmp

.PHONY: all test pytest signoff loop search osc logic flow bench plots wires2 crossings flicker phase-noise r3step clean

all: test

# The Python packages of requirements.txt, installed on first use and again when it changes.
PACKAGES := build/requirements.stamp
$(PACKAGES): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Every point of the run starts at once (-j above the run's 25 points), so that the loop bench's
# points, the longest chain of runs, start at the beginning whatever the order of the rows. Their
# ngspice runs share the machine through one pool of nproc tokens (dewfall/cores.py): a waiting run
# of the loop bench's chain goes first, and every other run takes the next free token. Every bench
# may start as many runs as there are cores (DEWFALL_JOBS). Each run's CPU time goes to
# build/ngspice-cost.tsv (python3 -m dewfall.cost sums it).
CORES := $(shell nproc)
signoff: $(PACKAGES)
	mkdir -p build && rm -f build/ngspice-cost.tsv
	DEWFALL_COST=$(CURDIR)/build/ngspice-cost.tsv DEWFALL_JOBS=$(CORES) DEWFALL_CORES=$(CORES) \
	  DEWFALL_RESERVED=0 signoff run -j 32 $(CONFIG)

# The tests run beside the sign-off run: the block decks' failing-input tests take about five
# minutes of ngspice on one core.
test: $(PACKAGES)
	$(MAKE) --no-print-directory -j 2 pytest signoff

loop: $(PACKAGES)
	signoff sim $(CONFIG) loop --corner $(CORNER)

search: $(PACKAGES)
	DEWFALL_SEARCH=1 signoff sim $(CONFIG) loop --corner $(CORNER)

osc: $(PACKAGES)
	signoff sim $(CONFIG) osc --corner $(CORNER)

logic: $(PACKAGES)
	signoff sim $(CONFIG) logic

flow: $(PACKAGES)
	$(PYTHON) -m dewfall.flow build/flow

bench: $(PACKAGES)
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

plots: $(PACKAGES)
	$(PYTHON) -m dewfall.plots

crossings: $(PACKAGES)
	$(PYTHON) -m dewfall.crossings --jobs 2

flicker: $(PACKAGES)
	$(PYTHON) -m dewfall.noise flicker $(POINT) build/flicker

phase-noise: $(PACKAGES)
	$(PYTHON) -m dewfall.noise plot $(POINT) doc/plots/phase_noise_$(CORNER).png build/phase_noise_$(CORNER)

wires2: $(PACKAGES)
	$(PYTHON) -m dewfall.wires2 run --jobs 2
	$(PYTHON) -m dewfall.wires2 table build/signoff/dewfall/spec doc/wires2.md

r3step: $(PACKAGES)
	mkdir -p build/r3step
	$(PYTHON) -m dewfall.r3step --corner ss --temp 110 --folder build/r3step > build/r3step/r3step.log 2>&1; \
	  status=$$?; cat build/r3step/r3step.log; exit $$status

clean:
	rm -rf build
