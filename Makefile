# ticquad build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
# Magic's kit startup file finds the technology through the environment
export PDK_ROOT PDK
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlist cosim venv test signoff wake-tt kick-scaling crossings mismatch model-curves datasheet-plots clean

all: netlist cosim venv

netlist: $(NETLISTS)

# Netlist one leaf as a subcircuit
build/%.spice: xschem/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build -N $*.spice $<
	@test -s $@

build:
	mkdir -p build

include mk/cosim.mk
include mk/layout.mk
include mk/model.mk

# Python environment of the tests, posts and command benches
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# Measurement code tests
test: venv
	$(PYTHON) -m pytest -q tests

# Whole sign-off on every configuration
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# Typical wake-up of the whole macro
wake-tt: all
	signoff sim signoff/ticquad.toml wake --corner tt

# Wake-up with the kick scaled by 0.1 and 10, recorded in runs/
kick-scaling: all
	@mkdir -p runs
	$(PYTHON) benches/kick_scaling.py runs/kick_scaling.txt

# Records outside CI, on CORES cores (all of them unless given)
CORES ?= $(shell nproc)

# Block benches at the crossings of the supply, temperature and process ranges
crossings: all
	bash benches/records.sh crossings runs/crossings.txt $(CORES)

# Quadrature over 64 seeds at tt and 16 at the slow and fast corners, wake over 8 at ss_hot
mismatch: all
	bash benches/records.sh mismatch runs/mismatch.txt $(CORES)

# Model tuning curves at the four corners, from the model bench's fit, recorded in runs/
model-curves: all
	bash benches/records.sh model runs/model_curves.txt $(CORES)

# Datasheet plots from the model curves, the mismatch record and a typical wake-up
DATASHEET_WAKE := build/signoff/datasheet/wake

datasheet-plots: all $(VENV)/plots-installed
	@test -s runs/model_curves.txt || { echo "datasheet-plots: no runs/model_curves.txt, make model-curves writes it" >&2; exit 1; }
	signoff sim signoff/ticquad.toml wake --corner tt --out $(DATASHEET_WAKE)
	$(PYTHON) doc/plot_datasheet.py tuning runs/model_curves.txt doc/datasheet_tuning.png
	$(PYTHON) doc/plot_datasheet.py quadrature runs/mismatch.txt doc/datasheet_quadrature.png
	$(PYTHON) doc/plot_datasheet.py wakeup $(DATASHEET_WAKE)/spec/wake/tt/wake.txt doc/datasheet_wakeup.png \
	  --run "signoff sim signoff/ticquad.toml wake --corner tt at commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)"

$(VENV)/plots-installed: doc/requirements.txt $(VENV)/installed
	$(PYTHON) -m pip install -q --disable-pip-version-check -r doc/requirements.txt
	@touch $@

clean:
	rm -rf build
