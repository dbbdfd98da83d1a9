PYTHON ?= python3
BENCH ?= pattern
CORNER ?= tt
TEMP ?=
VDD ?=
SIZED ?= ip

sim_conditions = --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

.PHONY: all tables size sim signoff test crossings layout model logic datasheet clean review

all: size

tables: build/design/nmos.npz

build/design/nmos.npz: design/tables.py benches/header.py
	$(PYTHON) design/tables.py build/design

size: tables
	$(PYTHON) design/size.py design/targets.toml build/design ip $(SIZED)

sim:
	$(PYTHON) benches/run.py $(BENCH) $(sim_conditions)

signoff: size
	signoff run signoff/hoist_wake.toml

test:
	$(PYTHON) -m pytest -q tests

crossings:
	$(PYTHON) benches/crossings.py

review:
	$(PYTHON) benches/review.py

layout model logic datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
