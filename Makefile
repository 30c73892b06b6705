# retuned-shaper: tests, sign-off and the typical run
PYTHON ?= python3
CONFIG := signoff/channel.toml
CROSSING_JOBS ?= 2

.PHONY: test sim deps unit table enc-schematic crossings layout plot

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q tests

# the drawn CSA core, from its script
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/csa.tcl

# the plot of the core for the documents
plot: layout
	$(PYTHON_EXE) tools/plot_layout.py build/layout/csa.gds doc/csa_layout.png --width 700

# the drawn core's own sign-off, then the channel's; each prints its verdict last
test: layout unit
	signoff run signoff/csa.toml; core=$$?; signoff run $(CONFIG); exit $$((core || $$?))

# the channel at typical: one full-scale pulse per gain, then the production trim
sim: deps
	signoff sim $(CONFIG) pulse --corner tt
	signoff sim $(CONFIG) trim --corner tt

# nominal peaking time per code, from the transistors at tt
table: deps
	$(PYTHON) tools/make_tp_table.py

# ENC at every corner on the schematic alone, for the README beside the extracted figures
enc-schematic: deps
	signoff sim $(CONFIG) trim --schematic

# each block's shortest bench at the crossings of the ranges, outside CI; figures in build/crossings.log
crossings:
	mkdir -p build
	signoff sim -j $(CROSSING_JOBS) crossings/crossings.toml shaper_loop csa_loop power pulse trim \
		--out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# supply-step and supply-noise figures for the datasheet at three corners, outside CI; tables and plot in doc/
SUPPLY_JOBS ?= 2
SUPPLY_CORNERS ?= tt,ss_cold,ff_hot
.PHONY: supply-step
supply-step: deps
	mkdir -p build
	signoff sim -j $(SUPPLY_JOBS) datasheet/supply.toml supply_step --corner $(SUPPLY_CORNERS) --at hg=0,1 \
		--at cd=4e-12,20e-12 --at leak=1e-8 --out build/supply/step > build/supply_step.log 2>&1; \
		status=$$?; cat build/supply_step.log; exit $$status
	signoff sim -j $(SUPPLY_JOBS) datasheet/supply.toml supply_ac --corner $(SUPPLY_CORNERS) --at hg=0,1 \
		--at cd=4e-12,20e-12 --at leak=0,1e-8 --out build/supply/ac > build/supply_ac.log 2>&1; \
		status=$$?; cat build/supply_ac.log; exit $$status
	$(PYTHON) tools/supply_tables.py build/supply/step build/supply/ac
