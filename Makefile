# ------------------------------------------------------------------------
# Makefile  Kurvane build, demo and tests
# ------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

SIM_DC  := build/signoff/kurvane.sim.mod_dc/spec/mod_dc/tt

.PHONY: all setup gmid demo test pytest signoff clean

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

# ---- main job: the modulator at tt, half-scale input ----------------------
demo: setup
	signoff sim signoff/kurvane.toml mod_dc --corner tt
	$(VPY) scripts/plot_mod.py $(SIM_DC)/mod_tran.txt build/mod_dc_tt.png

# ---- tests --------------------------------------------------------------
test: gmid pytest signoff

pytest: setup
	$(VPY) -m pytest -q tests

signoff: setup
	signoff run signoff/kurvane.toml

clean:
	rm -rf build
