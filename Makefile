PYTHON ?= python3
BENCH ?= pattern
CORNER ?= tt
TEMP ?=
VDD ?=
SIZED ?= ip
CORE_GDS = build/layout/filter_core.gds
RUN ?= build
CELLS ?= build/signoff/hoist_wake/spec/supply/tt/cells.spice

sim_conditions = --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

.PHONY: all tables size sim signoff test crossings gds layout layout-image model logic datasheet clean review nodeset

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
	$(PYTHON) runs/crossings.py

$(CORE_GDS): layout/filter_core.py ip/dvcccta.spice ip/filter_core.spice
	$(PYTHON) layout/filter_core.py $@

gds: $(CORE_GDS)
	$(PYTHON) layout/rules.py $(CORE_GDS)

layout: gds
	signoff run signoff/filter_core.toml; status=$$?; \
	$(PYTHON) layout/count.py build/signoff/filter_core/cells/filter_core/flat.spice && exit $$status

layout-image: $(CORE_GDS)
	$(PYTHON) layout/image.py $(CORE_GDS) doc/filter_core_layout.png

nodeset:
	$(PYTHON) benches/nodeset.py $(CELLS)

review:
	$(PYTHON) runs/review.py

model: $(CORE_GDS)
	signoff sim signoff/hoist_wake.toml model --corner $(CORNER) --out build/model/fit -j 1
	openvaf model/hoist_wake.va -o build/model/hoist_wake.osdi
	cp build/model/fit/spec/model/$(CORNER)/hoist_wake_fitted.model build/model/hoist_wake_$(CORNER).model

logic:
	$(PYTHON) benches/logic.py
	$(PYTHON) benches/flow.py

datasheet:
	$(PYTHON) doc/datasheet.py --build $(RUN)

clean:
	rm -rf build
