CONFIG := signoff/scaduty.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv rtl pwm test check detector plots datasheet-table clean

all: rtl

# PYTHON ENVIRONMENT
# Every Python that the build, the benches' scripts and the tests run comes
# from build/venv, which holds requirements.txt and nothing else. Its bin comes
# first on PATH, so the configurations' "python3 tools/..." find it too.
BASE_PYTHON := $(shell command -v python3)
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# LOGIC
rtl: build/rtl/scaduty_cal

build/rtl/scaduty_cal: rtl/scaduty_cal.sv rtl/scaduty_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s scaduty_cal_cosim -o $@ $^

# MAIN JOB
pwm: rtl layout
	signoff sim $(CONFIG) pwm --corner tt
	@cat build/signoff/scaduty.sim.pwm/spec/pwm/tt/post.log

# TESTS
test: venv
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, and each log is
# printed as its run ends. The product's configuration takes as many jobs as
# there are cores and the core's, which ends long before it, half as many, so
# that at most half as many simulations again as cores share the machine, and
# only while the core's runs last. Every bench runs one simulation at a time.
# With half as many jobs again for the product, and its command benches' decks
# at a lower priority, those decks ran two to three times longer than alone,
# and model runs and model_cal seeds came within a tenth of their limits or
# passed them (checks of b0c5f2c and be3ee62).
CHECK_JOBS ?= $(shell nproc)
CHECK_MAIN := signoff/scaduty.toml

check: rtl layout test
	mkdir -p build/logs
	status=0; runs=; \
	for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  jobs=$$(( ($(CHECK_JOBS) + 1) / 2 )); [ $$config = $(CHECK_MAIN) ] && jobs=$(CHECK_JOBS); \
	  signoff run -j $$jobs $$config > $$log 2>&1 & runs="$$runs $$!:$$log"; \
	done; \
	for run in $$runs; do wait $${run%%:*} || status=1; cat $${run#*:}; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# LONGER RUNS
# Outside CI, each on the block schematics in $(SPICE), with a table at the end.
SPICE ?= spice
RUNS ?= build/runs
JOBS ?= 3

.PHONY: drift seeds startup crossed vbot env

detector: venv
	status=0; signoff sim sweeps/detector.toml detector detector_offset -j $(JOBS) -D spice=$(SPICE) \
	  --out $(RUNS)/detector || status=$$?; \
	$(PYTHON) tools/figures.py $(RUNS)/detector detector decision_errors residual_pct ripple_mv margin_mv \
	  decide_ns width_adjust_ps duty_81_pct || status=1; \
	$(PYTHON) tools/figures.py $(RUNS)/detector detector_offset offset_mv hysteresis_mv || status=1; \
	exit $$status

drift: rtl venv
	$(PYTHON) tools/drift.py --spice $(SPICE) --out $(RUNS)/drift --jobs $(JOBS)

seeds: rtl layout
	status=0; signoff sim sweeps/seeds.toml pwm -j $(JOBS) -D spice=$(SPICE) --out $(RUNS)/seeds || status=$$?; \
	$(PYTHON) tools/figures.py $(RUNS)/seeds pwm cal_code duty_error_pct bad_pulses rise_after_edge_ps || status=1; \
	exit $$status

startup: rtl venv
	status=0; signoff sim sweeps/startup.toml pwm -j $(JOBS) -D spice=$(SPICE) --out $(RUNS)/startup || status=$$?; \
	$(PYTHON) tools/startup.py $(RUNS)/startup || status=1; \
	exit $$status

crossed: venv
	status=0; signoff sim sweeps/crossed.toml bias_loop edges offset detector -j $(JOBS) -D spice=$(SPICE) \
	  --out $(RUNS)/crossed || status=$$?; \
	$(PYTHON) tools/figures.py $(RUNS)/crossed bias_loop phase_margin_deg unity_gain_mhz dc_gain_db startup_ns \
	  punit_ua nunit_ua || status=1; \
	$(PYTHON) tools/figures.py $(RUNS)/crossed edges delay_max_ps delay_skew_ps edge_max_ps start_step_mv \
	  constant_term_pct cut_pulses trim_code || status=1; \
	$(PYTHON) tools/figures.py $(RUNS)/crossed offset offset_mv trip_spread_mv || status=1; \
	$(PYTHON) tools/figures.py $(RUNS)/crossed detector decision_errors residual_pct ripple_mv margin_mv \
	  decide_ns || status=1; \
	exit $$status

vbot: rtl layout
	status=0; signoff sim sweeps/vbot.toml pwm edges -j $(JOBS) --out $(RUNS)/vbot || status=$$?; \
	$(PYTHON) tools/figures.py $(RUNS)/vbot pwm duty_error_pct bad_pulses cal_code vbot_sink_ua || status=1; \
	$(PYTHON) tools/figures.py $(RUNS)/vbot edges constant_term_pct delay_max_ps || status=1; \
	exit $$status

env: rtl layout
	status=0; signoff sim sweeps/env.toml pwm -j $(JOBS) --out $(RUNS)/env || status=$$?; \
	$(PYTHON) tools/figures.py $(RUNS)/env pwm duty_error_pct bad_pulses cal_code || status=1; \
	exit $$status

clean:
	rm -rf build

# DATASHEET PLOTS
# The pwm and edges benches run at every corner and the
# offset bench on 20 seeds, all with the core extracted.
PLOTS := build/plots

plots: rtl layout layout-plot
	signoff sim $(CONFIG) pwm edges -j $(JOBS) --out $(PLOTS)/corners
	signoff sim $(CONFIG) offset --corner tt --samples 20 -j $(JOBS) --out $(PLOTS)/seeds
	cd tools && $(PYTHON) plot_duty.py ../$(PLOTS)/corners/spec/pwm ../doc/duty_error.png
	cd tools && $(PYTHON) plot_datasheet.py calibration ../$(PLOTS)/corners/spec/pwm ../doc/calibration_code.png
	cd tools && $(PYTHON) plot_datasheet.py edges ../$(PLOTS)/corners/spec/edges ../doc/driver_edges.png
	cd tools && $(PYTHON) plot_datasheet.py offset ../$(PLOTS)/seeds/spec/offset ../doc/offset_seeds.png

# DATASHEET TABLE
# From the values of the last `make check`.
datasheet-table: venv
	cd tools && $(PYTHON) datasheet_table.py ../build/signoff/scaduty/spec/values.csv --into ../doc/datasheet.md

# LAYOUT
# The GDS stays in build/ and is never committed. The PNG is committed.
.PHONY: layout layout-plot

layout: venv
	$(PYTHON) layout/core.py build/gds/core.gds

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/core.gds doc/core_layout.png
