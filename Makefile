# EtaClampFrontend build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/etaclamp.toml

.PHONY: all ctrl tables layout test check signoff frame sweep-diode crossings clean

all: ctrl

ctrl:
	./flow/build_ctrl.sh

tables:
	$(PYTHON) -m sizing --plots build/plots

layout:
	$(PYTHON) layout/etaclamp_core.py build/gds etaclamp_core

test:
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	signoff run $(CONFIG)

check: test signoff

frame: ctrl
	signoff sim $(CONFIG) frame --corner tt
	$(PYTHON) doc/plot_frame.py build/signoff/etaclamp.sim.frame/spec/frame/tt doc/plots/frame_tt.png

sweep-diode: ctrl
	mkdir -p build
	signoff sim $(CONFIG) ac_cd noise_cd --corner tt,ss,ff,sf,fs --at cd=0,1e-12,2e-12,3e-12,4e-12 > build/sweep_diode.log || true
	{ echo "# Written by make sweep-diode with the core extracted, $$(date -u +%F)"; grep -E '^(ac_cd|noise_cd) ' build/sweep_diode.log; } > doc/sweep_diode.txt
	grep -q '^ac_cd ' doc/sweep_diode.txt

crossings: ctrl
	$(PYTHON) benches/crossings.py $(CROSSINGS)

clean:
	rm -rf build
