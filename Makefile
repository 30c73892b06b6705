# retuned-shaper: tests, sign-off and the typical run
PYTHON ?= python3
CONFIG := signoff/channel.toml
CROSSING_JOBS ?= 2
SWEEP_JOBS ?= 2
ENC_SWEEP_JOBS ?= 2
CHARACTERISE_JOBS ?= 2
SUPPLY_JOBS ?= 2
SUPPLY_CORNERS ?= tt,ss_cold,ff_hot
OVERLOAD_JOBS ?= 4
BURST_JOBS ?= 4
BURST_DELAYS := 1e-4,2e-4,3e-4,5e-4,7e-4,1e-3,1.5e-3,2e-3,3e-3,5e-3,7e-3,1e-2,1.5e-2,2e-2,3e-2,4e-2
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: test sim deps unit table enc-schematic crossings layout plot model sweep enc-sweep characterise supply-step overload-sweep burst gain-switch

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q tests

# the channel's Verilog-A model, compiled for ngspice
model:
	mkdir -p build/model
	openvaf model/channel.va -o build/model/channel.osdi

# the drawn CSA core, from its script
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/csa.tcl

# the plot of the core for the documents
plot: layout
	$(PYTHON_EXE) tools/plot_layout.py build/layout/csa.gds doc/csa_layout.png --width 700

# the drawn core's own sign-off, then the channel's; each prints its verdict last
test: model layout unit
	signoff run signoff/csa.toml; core=$$?; signoff run $(CONFIG); exit $$((core || $$?))

# the channel at typical: one full-scale pulse per gain, then the production trim
sim: deps model
	signoff sim $(CONFIG) pulse --corner tt
	signoff sim $(CONFIG) trim --corner tt

# nominal peaking time per code, from the transistors at tt
table: deps
	$(PYTHON) tools/make_tp_table.py

# ENC at every corner on the schematic alone, for the README beside the extracted figures
enc-schematic: deps
	signoff sim $(CONFIG) trim --schematic

# each block's shortest bench at the crossings of the ranges, outside CI; figures in build/crossings.log
crossings: layout
	mkdir -p build
	signoff sim -j $(CROSSING_JOBS) crossings/crossings.toml shaper_loop csa_loop power pulse trim \
		--out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# the model fitted at every corner, then its linearity sweep and trim-code table into doc/
sweep: deps model
	mkdir -p build
	signoff sim -j $(SWEEP_JOBS) $(CONFIG) model --corner $(CORNERS) --out build/sweep > build/sweep.log 2>&1; \
		status=$$?; cat build/sweep.log; exit $$status
	$(PYTHON) tools/model_sweep.py build/sweep doc

# ENC against Cd, its breakdown by block and ENC with leakage, outside CI; tables and plot in doc/
enc-sweep: deps
	$(PYTHON) tools/enc_sweep.py -j $(ENC_SWEEP_JOBS)
	$(PYTHON) datasheet/noise_trace.py build/enc_sweep/leakage doc/enc_feedback.csv

# datasheet runs on the schematic, outside CI: charge gain, full-scale pulses, power by block, rates; results in doc/
characterise: deps
	mkdir -p build/characterise
	signoff sim -j $(CHARACTERISE_JOBS) datasheet/characterise.toml gain --out build/characterise/gain
	signoff sim datasheet/characterise.toml power_blocks --corner tt,ff_hot --out build/characterise/power
	signoff sim $(CONFIG) power --corner tt,ff_hot --out build/characterise/power_reference
	signoff sim -j $(CHARACTERISE_JOBS) datasheet/characterise.toml hit_rate_hg hit_rate_lg pulse_rate_hg pulse_rate_lg \
		--corner tt --out build/characterise/rates
	$(PYTHON) datasheet/tables.py build/characterise build/characterise/power_reference

# supply-step and supply-noise figures for the datasheet at three corners, outside CI; tables and plot in doc/
supply-step: deps
	mkdir -p build
	signoff sim -j $(SUPPLY_JOBS) datasheet/supply.toml supply_step --corner $(SUPPLY_CORNERS) --at hg=0,1 \
		--at cd=4e-12,20e-12 --at leak=1e-8 --out build/supply/step > build/supply_step.log 2>&1; \
		status=$$?; cat build/supply_step.log; exit $$status
	signoff sim -j $(SUPPLY_JOBS) datasheet/supply.toml supply_ac --corner $(SUPPLY_CORNERS) --at hg=0,1 \
		--at cd=4e-12,20e-12 --at leak=0,1e-8 --out build/supply/ac > build/supply_ac.log 2>&1; \
		status=$$?; cat build/supply_ac.log; exit $$status
	$(PYTHON) tools/supply_tables.py build/supply/step build/supply/ac

# recovery after 1 to 100 times full scale of both signs at tt on the drawn core, outside CI; table in doc/
overload-sweep: deps model layout
	mkdir -p build
	signoff sim -j $(OVERLOAD_JOBS) $(CONFIG) overload --corner tt --at hg=0,1 --at leak=0 --at sign=-1,1 \
		--at times=1,3,10,30,100 --at check_at=60e-3 --out build/overload > build/overload.log 2>&1; \
		cat build/overload.log
	$(PYTHON) datasheet/overload.py build/overload.log doc/overload.csv

# blind time after ten full-scale hits 50 and 100 us apart, one check pulse a delay later, at tt on the drawn core
burst: deps layout
	mkdir -p build
	signoff sim -j $(BURST_JOBS) datasheet/recovery.toml burst --corner tt --at hg=0,1 --at leak=0,1e-8 \
		--at spacing=50e-6,100e-6 --at delay=$(BURST_DELAYS) --out build/burst > build/burst.log 2>&1; \
		cat build/burst.log
	$(PYTHON) datasheet/recovery.py burst_table build/burst.log doc/burst.csv doc/burst_blind.csv

# the CSA output's return after hg falls at zero leakage, and pulses 1 ms later, at tt on the drawn core
gain-switch: deps layout
	mkdir -p build
	signoff sim datasheet/recovery.toml gain_switch --corner tt --at leak=0 --out build/gain_switch \
		> build/gain_switch.log 2>&1; cat build/gain_switch.log
	$(PYTHON) datasheet/recovery.py switch_table build/gain_switch.log doc/gain_switch.csv
