# ----------------------------------------------------------------------------
# Makefile    chops set-up, tests and main job
# ----------------------------------------------------------------------------

PYTHON  ?= python3.11
VENV    := .venv
TIMER   ?=
RUN     := $(TIMER) $(VENV)/bin/python
CORNER  ?= tt
CELLS   ?= nor3_4 a221oi_1 inv_1 nand2_1 mux2i_2 fa_1 o2bb2ai_1 ebufn_2 buf_12
WORKERS ?=
JOBS    := $(if $(WORKERS),--workers $(WORKERS),)
FIXTURE ?= adder_routed
FIXROOT := --root tests/fixtures

export TMPDIR := /tmp
export OMP_NUM_THREADS := 1

.PHONY: all setup test characterise liberty cell cases blocked stages paths rerun reduce playback compare annotate analyse fixture signoff sample clean

all: liberty cases blocked stages paths rerun reduce playback compare annotate analyse fixture signoff

# Set-up
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install --quiet --upgrade pip
	$(RUN) -m pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/.installed

# Tests
test: setup
	$(RUN) -m pytest -q

# Characterisation and library
characterise: setup
	$(RUN) -m chops $(JOBS) --corner $(CORNER) characterise $(CELLS)

liberty: characterise
	$(RUN) -m chops --corner $(CORNER) liberty $(CELLS)

# One cell again alone, then the library from build/cells
cell: setup
	$(RUN) -m chops $(JOBS) --corner $(CORNER) characterise $(CELL)
	$(RUN) -m chops --corner $(CORNER) liberty $(CELLS)

# Cases in tests/cases, their ties checked against build/cells, and OpenSTA stage tables
cases: setup
	$(RUN) -m chops --corner $(CORNER) cases

# Receiver models of the pins that the cases' ties block, added to build/cells
blocked: setup
	$(RUN) -m chops --corner $(CORNER) blocked

stages: setup
	$(RUN) -m chops --corner $(CORNER) stages

# Timed paths in ngspice, and OpenSTA against SPICE in build/reports
paths: setup
	$(RUN) -m chops $(JOBS) --corner $(CORNER) simulate

rerun: setup
	$(RUN) -m chops $(JOBS) --corner $(CORNER) rerun

# Pi models, Ceff and own delays against the ramp reruns and chained runs, and pi playback
reduce: setup
	$(RUN) -m chops $(JOBS) --corner $(CORNER) reduce

playback: setup
	$(RUN) -m chops $(JOBS) --corner $(CORNER) playback

compare: setup
	$(RUN) -m chops $(JOBS) --corner $(CORNER) second
	$(RUN) -m chops --corner $(CORNER) compare

# SDF of the SPICE delays, read back in OpenSTA against the SPICE arrivals
annotate: setup
	$(RUN) -m chops --corner $(CORNER) annotate

# Histograms per arc class, every arc past its bound, and the regression of the stage error
analyse: setup
	$(RUN) -m chops --corner $(CORNER) analyse

# The routed fixture in tests/fixtures through every step, its misses held to its own pending list
fixture: setup
	$(RUN) -m chops --corner $(CORNER) stages $(FIXTURE) $(FIXROOT)
	$(RUN) -m chops $(JOBS) --corner $(CORNER) simulate $(FIXTURE) $(FIXROOT)
	$(RUN) -m chops $(JOBS) --corner $(CORNER) rerun $(FIXTURE) $(FIXROOT)
	$(RUN) -m chops $(JOBS) --corner $(CORNER) reduce $(FIXTURE) $(FIXROOT)
	$(RUN) -m chops $(JOBS) --corner $(CORNER) playback $(FIXTURE) $(FIXROOT)
	$(RUN) -m chops --corner $(CORNER) compare $(FIXTURE) $(FIXROOT)
	$(RUN) -m chops --corner $(CORNER) annotate $(FIXTURE) $(FIXROOT)
	$(RUN) -m chops --corner $(CORNER) analyse $(FIXTURE) $(FIXROOT)

# Committed sample, a generated file
sample:
	cp build/lib/$(CORNER)/chops_$(CORNER).lib liberty/chops_$(CORNER).lib

signoff:
	$(TIMER) signoff run signoff/chops.toml

clean:
	rm -rf build
