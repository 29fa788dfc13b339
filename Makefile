# EtaClampFrontend build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/etaclamp.toml

.PHONY: all ctrl tables layout test check signoff frame sweep-diode crossings noise-budget plots area model-records datasheet clean

all: ctrl layout

ctrl:
	./flow/build_ctrl.sh

tables:
	$(PYTHON) -m sizing --plots build/plots

layout:
	$(PYTHON) layout/etaclamp_core.py build/gds etaclamp_core

test:
	$(PYTHON) -m pytest -q tests

signoff: ctrl layout
	signoff run $(CONFIG)

check: test signoff

frame: ctrl layout
	signoff sim $(CONFIG) frame --corner tt
	$(PYTHON) doc/plot_frame.py build/signoff/etaclamp.sim.frame/spec/frame/tt doc/plots/frame_tt.png

sweep-diode: ctrl layout
	mkdir -p build
	signoff sim $(CONFIG) ac_cd noise_cd --corner tt,ss,ff,sf,fs --at cd=0,1e-12,2e-12,3e-12,4e-12 > build/sweep_diode.log || true
	{ echo "# Written by make sweep-diode with the core extracted, $$(date -u +%F)"; grep -E '^(ac_cd|noise_cd) ' build/sweep_diode.log; } > doc/sweep_diode.txt
	grep -q '^ac_cd ' doc/sweep_diode.txt

noise-budget: ctrl layout
	mkdir -p build
	signoff sim $(CONFIG) noise_budget --corner tt,ss,ff,sf,fs --schematic > build/noise_budget.log
	$(PYTHON) doc/noise_budget_table.py build/noise_budget.log doc/noise_budget.md "$$(date -u +%F)"

plots: ctrl layout
	signoff sim $(CONFIG) ac --corner tt,ss,ff,sf,fs --samples 0
	signoff sim $(CONFIG) pulse --corner tt --samples 0
	signoff sim $(CONFIG) wake --corner tt --samples 0
	$(PYTHON) doc/plot_datasheet.py build/signoff doc/plots

area: ctrl layout
	{ echo "# Written by make area from build/gds/etaclamp_core.gds and the schematics, $$(date -u +%F)"; \
	  $(PYTHON) doc/area_estimate.py build/gds/etaclamp_core.gds build/ctrl/stat.txt; } > doc/area_estimate.txt

model-records: ctrl layout
	signoff sim $(CONFIG) model --corner tt,ss,ff,sf,fs -j 2
	$(PYTHON) -m model.records --out doc --params $(foreach corner,tt ss ff sf fs,build/signoff/etaclamp.sim.model/spec/model/$(corner)/model_$(corner).json)

datasheet:
	$(PYTHON) doc/datasheet_tables.py $(CONFIG) build/signoff/etaclamp/spec/values.csv doc/datasheet.md

crossings: ctrl layout
	$(PYTHON) benches/crossings.py $(CROSSINGS)

clean:
	rm -rf build
