PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jamclk.toml
CORNER ?= tt

.PHONY: all coldstart loop model logic tables bench test pytest signoff loop32-full loop16-full clean

N ?= 32

all: coldstart

coldstart:
	$(PYTHON) benches/coldstart.py --divide $(N)

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --samples 0

model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0

logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --samples 0

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

tables:
	$(PYTHON) sizing/build.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

loop32-full:
	$(PYTHON) benches/loop_full.py --divide 32 --cycles 30 --record runs/loop32-full.txt

loop16-full:
	$(PYTHON) benches/loop_full.py --divide 16 --cycles 30 --record runs/loop16-full.txt

clean:
	rm -rf build
