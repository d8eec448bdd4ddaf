# dewfall-synth: build, benches and checks.
# make loop      the main job: the loop bench at typical (preset band, settling run, ten transistor cycles)
# make search    the loop bench with the band search on transistors first; fails unless it
#                chooses the bench's preset band (CORNER=ss for the slow corner)
# make test      the project's tests, then the whole sign-off run (the README's test command)
# make osc       the oscillator bench at typical
# make bench B=x one bench at typical (pfd, cp, ugb, ring, div, strongarm, outbuf, osc, loop)
# make plots     tuning curves and lock transient plots from fresh typical runs

CONFIG  := signoff/dewfall.toml
CORNER  ?= tt
PYTHON  ?= python3
export TMPDIR := /tmp

.PHONY: all test pytest signoff loop search osc bench plots clean

all: test

pytest:
	$(PYTHON) -m pytest -q tests

# All of a run's benches start at once (-j 16: 12 oscillator points and 3 loop runs), so the
# long loop runs are not queued behind the oscillator points; the oscillator bench lowers its
# own priority, so the loop runs keep their cores.
signoff:
	signoff run -j 16 $(CONFIG)

test: pytest signoff

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

search:
	DEWFALL_SEARCH=1 signoff sim $(CONFIG) loop --corner $(CORNER)

osc:
	signoff sim $(CONFIG) osc --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

plots:
	$(PYTHON) -m dewfall.plots

clean:
	rm -rf build
