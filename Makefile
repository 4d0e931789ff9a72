# each checkout has its own environment; the kit's Python packages come from the system's
VENV ?= .venv
PYTHON := $(VENV)/bin/python
DESIGN ?= designs/fgamp.toml
CONFIG := signoff/fgamp.toml

.PHONY: all install build views schematic extract test rules devices devices-check parasitics coupling equations compare block hold offset mismatch mc crosscheck signoff check clean

all: install build

$(PYTHON):
	python3 -m venv --system-site-packages $(VENV)

install: | $(PYTHON)
	$(PYTHON) -m pip install --quiet --root-user-action=ignore --no-cache-dir --disable-pip-version-check -e '.[test]'

build: | $(PYTHON)
	$(PYTHON) -m asaku build $(DESIGN) --out build

# copies the built xschem views and schematic picture over the committed ones; signoff's rebuilt check compares them
views: build
	cp build/xschem/xschemrc build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/xschem/fgamp.svg doc/fgamp_schematic.svg

# the built schematics netlisted by xschem and matched to the Jinja2 netlists by netgen
schematic: build
	$(PYTHON) -m asaku schematic --design $(DESIGN) --views build/xschem --netlists build/spice --out build/schematic

# flat netlist of the drawn quad, for the coupling check and the parasitic table
extract: build
	signoff extract $(CONFIG) fgquad --out build/signoff/extract

test: extract
	$(PYTHON) -m pytest -q

rules: build
	$(PYTHON) -m asaku rules build/gds/fgquad.gds --design $(DESIGN)

# device tables at the nine corners (asaku/data); `devices-check` re-runs every corner against them
devices: | $(PYTHON)
	$(PYTHON) -m asaku.characterise --design $(DESIGN) --out build/characterise

devices-check: | $(PYTHON)
	$(PYTHON) -m asaku.characterise --check all --jobs 2 --design $(DESIGN) --out build/characterise-check

parasitics: extract
	$(PYTHON) -m asaku.parasitics --check build/extracted/fgquad.spice

coupling: extract
	$(PYTHON) -m asaku.coupling --step

equations: | $(PYTHON)
	$(PYTHON) -m asaku.equations --design $(DESIGN)

compare: | $(PYTHON)
	$(PYTHON) -m asaku.compare --design $(DESIGN) --out build/compare

# whole fgamp netlist: start-up at nine corners, loop gain in both phases, VBC range
block: | $(PYTHON)
	$(PYTHON) -m asaku.block --design $(DESIGN) --out build/block --jobs 2

# longest time between resets and a second reset from the leaked state, nine corners and 125 to -40 C
hold: | $(PYTHON)
	$(PYTHON) -m asaku.hold --design $(DESIGN) --out build/hold --jobs 2

# pair and supply current against an offset injected at A's input, both phases, nominal devices
offset: build
	$(PYTHON) -m asaku.offset --design $(DESIGN) --out build/offset

# hand mismatch figures against 30 fixed-seed samples of the start-up bench at tt
mismatch: build
	$(PYTHON) -m asaku.mismatch --design $(DESIGN) --out build/mismatch --jobs 2

# the mismatch rows over 200 samples at tt, with a table of every sample and histograms, outside check
mc: build
	$(PYTHON) -m asaku.mc --samples 200 --out build/mc --jobs 2

# smallsig's held reset against a 10 kHz transient and cmsweep at half its ramp rate, run once outside check
crosscheck: build
	$(PYTHON) -m asaku.crosscheck --out build/crosscheck --jobs 2

signoff: build
	signoff run $(CONFIG) -v

check: build test schematic rules devices-check parasitics coupling equations compare block hold offset mismatch signoff

clean:
	rm -rf build
