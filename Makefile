# ------------------------------------------------------------------------
# Makefile  Kurvane build, demo and tests
# ------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)

SIM_DC  := build/signoff/kurvane.sim.mod_dc/spec/mod_dc/tt

.PHONY: all setup gmid layout layout_png demo test pytest signoff switch_r ota1_noise ota1_ff_low clean

all: gmid

# ---- set-up -------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- gm/ID tables -------------------------------------------------------
gmid: setup
	$(VPY) scripts/gmid.py build/gmid

# ---- layout of the first OTA ----------------------------------------------
layout: setup
	mkdir -p build/gds
	$(VPY) layout/kv_ota1.py build/gds/kv_ota1.gds

layout_png: layout
	$${PYTHON_EXE:-python3} scripts/render_layout.py build/gds/kv_ota1.gds doc/kv_ota1_layout.png

# ---- main job: the modulator at tt, half-scale input ----------------------
demo: setup
	signoff sim signoff/kurvane.toml mod_dc --corner tt
	$(VPY) scripts/plot_mod.py $(SIM_DC)/mod_tran.txt build/mod_dc_tt.png

# ---- tests --------------------------------------------------------------
test: gmid pytest signoff

pytest: setup
	$(VPY) -m pytest -q tests

signoff: setup layout
	signoff run signoff/kv_ota1.toml
	signoff run signoff/kurvane.toml

# ---- review runs recorded outside CI --------------------------------------
switch_r: setup
	signoff sim signoff/kurvane.toml switch_r --corner ss_cold
	signoff sim signoff/kurvane.toml switch_r --corner ss_hot

ota1_noise: setup
	signoff sim signoff/kurvane.toml ota1_noise --corner ss_hot
	signoff sim signoff/kurvane.toml ota1_noise --corner ff_hot

ota1_ff_low: setup
	signoff sim signoff/kurvane.toml ota1_ac --corner ff_hot --at vdd=1.7

clean:
	rm -rf build
