# ------------------------------------------------------------------------
# Makefile  Kurvane build, demo and tests
# ------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)

SIM_DC  := build/signoff/kurvane.sim.mod_dc/spec/mod_dc/tt

MODEL_CONFIG  := review/model.toml
MODEL_WORST   ?= ff_hot

CROSS_CONFIG  := review/crossings.toml
CROSS_DIR     := build/crossings
CROSS_BENCHES := comp int1_step int1_loop int2_loop clkgen ota1_ac switch_r modectl int1_loop_cross \
                 int3_loop int2_loop_ord3
CROSS_CORNERS  = $(shell $(PYTHON) scripts/crossings.py corners)

.PHONY: all setup gmid layout layout_png dec_cases decimator_response demo test pytest signoff extracted_check switch_r ota1_noise ota1_ff_low clean
.PHONY: ota1_bode power_blocks datasheet
.PHONY: crossings crossing_runs crossing_mod_dc $(addprefix crossing_,$(CROSS_BENCHES))
.PHONY: overload_model overload_tran overload_tran3 sndr_plot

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

# ---- decimator bitstream cases (committed with their generator) ----------
# The cascade cases take the model's parameters at tt from its block runs.
EXPORT_RUN := build/signoff/model.sim.model_export/spec/model_export/tt

dec_cases: setup layout
	signoff sim $(MODEL_CONFIG) model_export --corner tt
	cp $(EXPORT_RUN)/model.json tests/cases/model_tt.json
	$(VPY) scripts/dec_cases.py tests/cases

# Writes doc/decimator_response.png from the reference decimator's taps.
decimator_response: setup
	$(VPY) scripts/plot_decimator_response.py doc/decimator_response.png

# ---- main job: the modulator at tt, half-scale input ----------------------
demo: setup layout
	@echo "demo: kv_mod on transistors at tt, +0.45 V DC input, 8 reset cycles, then cycles 0 to 241,"
	@echo "demo: with the model's block runs beside it; about 15 minutes on one core"
	@start=$$(date +%s); \
	signoff sim signoff/kurvane.toml mod_dc --corner tt & sim=$$!; \
	while kill -0 $$sim 2>/dev/null; do \
	    sleep 30; \
	    kill -0 $$sim 2>/dev/null && echo "demo: transient running, $$(( $$(date +%s) - start )) s"; \
	done; \
	wait $$sim
	$(VPY) scripts/plot_mod.py $(SIM_DC)/mod/mod_tran.txt build/mod_dc_tt.png
	@echo "demo: y1, y2 and the bitstream of the first cycles in build/mod_dc_tt.png"

# ---- tests --------------------------------------------------------------
test: gmid pytest signoff

pytest: setup
	$(VPY) -m pytest -q tests

signoff: setup layout
	signoff run signoff/kv_ota1.toml
	signoff run signoff/kurvane.toml
	$(MAKE) --no-print-directory extracted_check

# signoff labels a bench "schematic" when any cell in it is one, so this
# confirms that the first OTA's rows ran on its extracted netlist. The
# command benches' decks include the run folder's cells.spice.
EXTRACTED_RUNS := $(foreach bench,ota1_ac int1_step int1_loop model mod_dc mod3_dc,build/signoff/kurvane/spec/$(bench)/*/)

extracted_check:
	@for run in $(EXTRACTED_RUNS); do \
	  grep -q '^\* kv_ota1, extracted by Magic' $${run}cells.spice \
	    || { echo "$$run: kv_ota1 is not its extracted netlist" >&2; exit 1; }; \
	  echo "$$run: kv_ota1 extracted"; \
	done

# ---- datasheet ----------------------------------------------------------------
OTA1_AC_TT := build/signoff/kurvane.sim.ota1_ac/spec/ota1_ac/tt

ota1_bode: setup layout
	mkdir -p build/bode
	signoff sim signoff/kurvane.toml ota1_ac --corner tt --schematic
	cp $(OTA1_AC_TT)/ota1_bode.txt build/bode/schematic.txt
	signoff sim signoff/kurvane.toml ota1_ac --corner tt
	cp $(OTA1_AC_TT)/ota1_bode.txt build/bode/extracted.txt
	$(VPY) scripts/plot_bode.py doc/ota1_bode.png tt schematic=build/bode/schematic.txt extracted=build/bode/extracted.txt

power_blocks: setup layout
	$(VPY) scripts/power_deck.py build/power/mod_power.sp
	signoff sim review/power.toml mod_power --corner tt

datasheet: setup
	$(VPY) scripts/datasheet.py doc/datasheet_tables.rst

# ---- review runs recorded outside CI --------------------------------------
switch_r: setup
	signoff sim signoff/kurvane.toml switch_r --corner ss_cold
	signoff sim signoff/kurvane.toml switch_r --corner ss_hot

ota1_noise: setup
	signoff sim signoff/kurvane.toml ota1_noise --corner ss_hot
	signoff sim signoff/kurvane.toml ota1_noise --corner ff_hot

ota1_ff_low: setup
	signoff sim signoff/kurvane.toml ota1_ac --corner ff_hot --at vdd=1.7

# ---- model sweeps and overload, outside CI ---------------------------------
# MODEL_WORST is the corner where the model bench read the lowest word SNDR of
# the chopped cascade.
# The largest stable input of each mode is printed from the bench's log.
OVERLOAD_RUN := build/signoff/model.sim.overload_model/spec/overload_model/tt

overload_model: setup layout
	signoff sim $(MODEL_CONFIG) overload_model --corner tt
	@sed -n '/^largest stable DC input/,/^chop_casc /p' $(OVERLOAD_RUN)/command.log

overload_tran: setup layout
	signoff sim $(MODEL_CONFIG) overload_tran --corner tt

overload_tran3: setup layout
	signoff sim $(MODEL_CONFIG) overload_tran3 --corner tt

# Writes doc/sndr_amplitude.png, doc/model_spectrum.png, doc/sndr_modes.png and
# doc/cascade_word_spectrum.png. Runs of one bench share a run folder, so each
# corner's results are copied out first.
SWEEP_RUN := build/signoff/model.sim.sndr_sweep/spec/sndr_sweep

sndr_plot: setup layout
	rm -rf build/sndr
	@for corner in tt $(MODEL_WORST); do \
	    signoff sim $(MODEL_CONFIG) sndr_sweep --corner $$corner || exit 1; \
	    mkdir -p build/sndr/$$corner; \
	    cp $(SWEEP_RUN)/$$corner/sndr_sweep.csv $(SWEEP_RUN)/$$corner/spectrum_bits.npy $(SWEEP_RUN)/$$corner/spectrum_words.npy \
	        build/sndr/$$corner/ || exit 1; \
	done
	$(VPY) scripts/plot_sndr.py build/sndr --corners tt $(MODEL_WORST) --out doc

# ---- corner crossings, outside CI ----------------------------------------
# Runs of one bench share a run folder, so each bench goes through its
# corners in turn, and at most two benches run at once.
crossings: setup layout
	rm -rf $(CROSS_DIR)
	mkdir -p $(CROSS_DIR)
	$(MAKE) -j2 crossing_runs
	$(MAKE) crossing_mod_dc
	$(VPY) scripts/crossings.py table --benches $(CROSS_BENCHES) --single mod_dc \
	    --output build/crossings.md

crossing_runs: $(addprefix crossing_,$(CROSS_BENCHES))

$(addprefix crossing_,$(CROSS_BENCHES)): crossing_%:
	@mkdir -p $(CROSS_DIR)
	@for corner in $(CROSS_CORNERS); do \
	    echo "crossings: $* at $$corner"; \
	    signoff sim $(CROSS_CONFIG) $* --corner $$corner > $(CROSS_DIR)/$*.$$corner.log 2>&1; \
	    echo $$? > $(CROSS_DIR)/$*.$$corner.rc; \
	done

# mod_dc runs once, where int1_step settles slowest
crossing_mod_dc:
	@mkdir -p $(CROSS_DIR)
	@corner=$$($(VPY) scripts/crossings.py worst int1_step settle_ns) || exit 1; \
	echo "crossings: mod_dc at $$corner"; \
	signoff sim $(CROSS_CONFIG) mod_dc --corner $$corner > $(CROSS_DIR)/mod_dc.$$corner.log 2>&1; \
	echo $$? > $(CROSS_DIR)/mod_dc.$$corner.rc

# ---- decimator through the stock OpenROAD flow -----------------------------
FLOW_RESULTS := build/flow/results/sky130hd/kv_sinc3/base

.PHONY: flow flow_fmax flow_png

flow:
	env -u SIGNOFF_DIR bash scripts/dec_flow.sh

flow_fmax: flow
	$(PYTHON) scripts/dec_fmax.py build/flow > build/flow/fmax.txt; \
	status=$$?; cat build/flow/fmax.txt; exit $$status

flow_png: flow
	$${PYTHON_EXE:-python3} scripts/render_layout.py $(FLOW_RESULTS)/6_final.gds doc/kv_sinc3_routed.png routed 700

clean:
	rm -rf build
