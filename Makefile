PYTHON ?= python3
DESIGN ?= designs/fgamp.toml
CONFIG := signoff/fgamp.toml

.PHONY: all install build test rules signoff check clean

all: install build

install:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore --no-cache-dir --disable-pip-version-check -e '.[test]'

build:
	$(PYTHON) -m asaku build $(DESIGN) --out build

test:
	$(PYTHON) -m pytest -q

rules: build
	$(PYTHON) -m asaku rules build/gds/fgquad.gds --design $(DESIGN)

signoff: build
	signoff run $(CONFIG) -v

check: build test rules signoff

clean:
	rm -rf build
