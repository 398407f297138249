# groundwork-agc build and check

PYTHON ?= python3
VENV := .venv
# the package is taken from this tree, also in a copy that sign-off makes to plant a fault
PY := PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python
BUILD := build
JOBS ?= 2

# blocks that have a layout
DRAWN := agc_bias agc_vga_ctrl agc_vga_stage agc_vga_out agc_vga agc_peak agc_integrator

.PHONY: all layouts blocks block-area block-pictures model model-vs-loop step-long vga-table vga-plot pd-plot loop-plot level-plot crossings rc-sweep check check-structure test clean

all: layouts model

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# every layout and netlist, from source
layouts: $(VENV)/installed
	$(PY) -m groundwork_agc.build --build $(BUILD) --jobs $(JOBS)

# the loop's block netlists alone, which a planted fault in a template needs
BLOCKS := agc_bias agc_vga_ctrl agc_vga_stage agc_vga_out agc_vga agc_peak agc_integrator agc
blocks: $(VENV)/installed
	$(PY) -m groundwork_agc.build --build $(BUILD) $(BLOCKS)

# model settling curves against the B-source peer, written to doc/
model: $(VENV)/installed
	$(PY) -m groundwork_agc.model.report --doc doc --build $(BUILD)/model --jobs $(JOBS)

# the loop model fed with the figures of the last sign-off run of signoff/agc.toml, against its step bench
model-vs-loop: $(VENV)/installed
	$(PY) -m groundwork_agc.model.predict --run $(BUILD)/signoff/agc --long doc/step_long.csv --doc doc/model_vs_loop.rst

# the long step form at tt, outside CI, about 7 minutes on one thread
step-long: blocks
	$(PY) -m groundwork_agc.measure.step_long $(BUILD)/step_long --simulate $(BUILD)/netlists/agc.spice --table doc/step_long.csv

# the stage's gain and x against Vctrl at tt, for the VGA guide
vga-table: layouts
	$(PY) -m groundwork_agc.measure.vga_stage $(BUILD)/vga_table --run tt --vdd 3.3 --build $(BUILD) --table doc/vga_stage_sweep.csv

# the VGA's gain against Vctrl at the five corners, from the last sign-off run of signoff/agc.toml
vga-plot: $(VENV)/installed
	$(PY) -m groundwork_agc.measure.vga_ac --plot doc/vga_gain.svg --table doc/vga_gain.csv --runs $(BUILD)/signoff/agc/spec/vga_ac

# the detector's hold nodes around its steps at tt, from the last sign-off run of signoff/agc.toml
pd-plot: $(VENV)/installed
	$(PY) -m groundwork_agc.measure.pd_pole $(BUILD)/signoff/agc/spec/pd_pole/tt --plot doc/peak_hold.svg

# the loop's envelope and Vctrl around its steps at tt, from the last sign-off run of signoff/agc.toml
loop-plot: $(VENV)/installed
	$(PY) -m groundwork_agc.measure.step $(BUILD)/signoff/agc/spec/step/tt --plot doc/loop_envelope.svg doc/loop_vctrl.svg

# the settled level against input level at five corners and the spread in 30 mismatch samples,
# from the last sign-off run of signoff/agc.toml
level-plot: $(VENV)/installed
	$(PY) -m groundwork_agc.measure.levels --plot doc/loop_levels.svg --runs $(BUILD)/signoff/agc/spec/envelope
	$(PY) -m groundwork_agc.measure.levels --histogram doc/loop_spread_mc.svg --runs $(BUILD)/signoff/agc/spec/envelope

# the loop's step and envelope benches at the crossed corners of the study, and their page;
# each sim keeps its runs in a folder of its own, build/signoff/crossings.sim.BENCH
STUDY := benches/studies/crossings.toml
CROSSINGS := $(BUILD)/signoff/crossings.sim
STEP_SIM := signoff sim $(STUDY) step --schematic -j 3
ENVELOPE_SIM := signoff sim $(STUDY) envelope --schematic -j 3
crossings: layouts
	rm -rf $(CROSSINGS).step $(CROSSINGS).envelope $(BUILD)/crossings.stamp
	@{ echo "commit $$(git rev-parse --short HEAD)"; echo "date $$(date -u +%F)"; \
	  if git status --porcelain --untracked-files=no | grep -q .; then echo "tree modified"; else echo "tree clean"; fi; \
	  echo "command $(STEP_SIM)"; echo "command $(ENVELOPE_SIM)"; } > $(BUILD)/crossings.stamp
	@status=0; $(STEP_SIM) || status=$$?; \
	$(ENVELOPE_SIM) || status=$$?; \
	$(PY) -m groundwork_agc.measure.crossings $(CROSSINGS).step/spec/values.csv $(CROSSINGS).envelope/spec/values.csv \
	    --stamp $(BUILD)/crossings.stamp --doc doc/crossings.rst || status=$$?; \
	exit $$status

# the control generator's R_C from its value down to a short, vga_ac and step at ss and ff on the schematic,
# one copy of the tree per value under build/rc_sweep; outside CI, about an hour on three threads
rc-sweep: $(VENV)/installed
	$(PY) benches/studies/rc_sweep.py --work $(BUILD)/rc_sweep --jobs 3 --table doc/rc_sweep.csv

# each drawn block's area and wiring capacitance from the last sign-off run of signoff/agc.toml, beside its
# primitives drawn alone, and its picture, for the layout guide
block-area: $(VENV)/installed
	$(PY) -m groundwork_agc.layout.footprint --run $(BUILD)/signoff/agc --gds $(BUILD)/gds --table doc/block_area.csv

block-pictures: $(VENV)/installed
	$(PY) -m groundwork_agc.layout.picture --gds $(BUILD)/gds --doc doc $(DRAWN)

test: $(VENV)/installed
	$(PY) -m pytest -q

# guard rings, tap types, dummies and capm.10 of every built primitive and block
check-structure: $(VENV)/installed
	$(PY) -m groundwork_agc.structure $(sort $(wildcard $(BUILD)/gds/*.gds))

# tests, structure and sign-off of the primitives and of the loop; the open list is printed whatever the verdict
check: layouts
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory check-structure
	@status=0; signoff run signoff/primitives.toml || status=$$?; \
	signoff run signoff/agc.toml || status=$$?; \
	echo; echo "Open rows (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD) spec
