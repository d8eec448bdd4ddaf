# dewfall-synth: build, benches and checks.
# make loop      the main job: the loop bench at typical (preset band, settling run, ten transistor cycles)
# make search    the loop bench with the band search on transistors first; fails unless it
#                chooses the bench's preset band (CORNER=ss for the slow corner)
# make test      the project's tests, then the whole sign-off run (the README's test command)
# make osc       the oscillator bench at typical
# make bench B=x one bench at typical (ring, div, outbuf, osc, loop, blocks, margin, logic)
# make logic     the logic bench (cocotb around the time model, Icarus reset test)
# make plots     tuning curves and lock transient plots from fresh typical runs

CONFIG  := signoff/dewfall.toml
CORNER  ?= tt
PYTHON  ?= python3
export TMPDIR := /tmp

.PHONY: all test pytest signoff loop search osc logic bench plots clean

all: test

pytest:
	$(PYTHON) -m pytest -q tests

# Seven benches at once, each running one ngspice at a time (DEWFALL_JOBS=1), but for the loop
# bench's two ten-cycle runs, which go side by side near its end. The loop bench comes first
# in the configuration and keeps its priority; osc, blocks and margin lower theirs.
signoff:
	DEWFALL_JOBS=1 signoff run -j 7 $(CONFIG)

test: pytest signoff

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

search:
	DEWFALL_SEARCH=1 signoff sim $(CONFIG) loop --corner $(CORNER)

osc:
	signoff sim $(CONFIG) osc --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic

bench:
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

plots:
	$(PYTHON) -m dewfall.plots

clean:
	rm -rf build
