# fusedlowpass: build, tests, sign-off

CONFIG := signoff/fusedlowpass.toml
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
TYPICAL_BENCHES := ac noise thd power wakeup function stability psrr offset bias

.PHONY: all setup build layout rules cell-plots test signoff check typical logic flow tolerance plots crossings sampler model-sweep ecg clean

all: build

# Python packages that the measurement scripts import, in a virtual environment
# A stock system Python refuses pip installs outside one.
setup: $(VENV)/.installed

$(VENV)/.installed:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy klayout
	touch $@

build: setup layout build/rtl/wake_sequencer_cosim.vvp

build/rtl/wake_sequencer_cosim.vvp: rtl/wake_sequencer.sv rtl/wake_sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s wake_sequencer_cosim -o $@ rtl/wake_sequencer.sv rtl/wake_sequencer_cosim.sv

test: setup
	PYTHONPATH=python $(PYTHON) -m unittest discover -s tests/python -t .

# every configuration in signoff/, then the open items and each bench's analysis time
signoff: build
	status=0; configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	for config in $$configs; do signoff run $$config || status=1; done; \
	echo; echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	for config in $$configs; do \
	  echo; echo "Analysis time of each bench, $$config:"; \
	  $(PYTHON) tools/bench_time.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; exit $$status

check: test rules signoff

# the whole macro at the typical corner, one bench after the other
typical: build
	for bench in $(TYPICAL_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# the sequencer's bench and reset test, as the logic bench of the configuration runs them
logic:
	$(SYSTEM_PYTHON) benches/logic/run.py --work build/logic

# abstol study of the main benches at tt; its table is kept in doc/tolerance.rst
tolerance: build
	$(PYTHON) tools/tolerance_study.py

# the datasheet's curves in doc/plots: ac and noise at the five corners, the wake-up at tt and
# the cutoff against IBIAS at tt
IBIAS_SCALES := 0.5,0.7,1,1.4,2,2.5
plots: build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) ac noise --corner tt,slow_cold,fast_hot,slow_hot,fast_hot_wcs --samples 0 --out build/plots/corners
	signoff sim $(CONFIG) wakeup --corner tt --samples 0 --out build/plots/wakeup
	@# The cutoff rows miss on purpose away from 10 nA, so this status is not taken; the plot
	@# script fails on any run that printed no cutoff.
	-signoff sim records/records.toml ac --corner tt --samples 0 --at ibias_scale=$(IBIAS_SCALES) --out build/plots/ibias
	$(PYTHON) tools/plot_datasheet.py

# each block's shortest bench once at the crossings of supply, temperature, process and
# passives, outside CI; doc/corners.rst keeps the table
CROSSING_CORNERS := ss_high_cold ff_low_cold ff_wcs_low_cold ss_bcs_high_cold ss_bcs_high_hot
CROSSING_BENCHES := ac bias stability offset powerdown thd wakeup
crossings: build
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim records/records.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 --out build/crossings/$$corner || exit 1; \
	done

# error at the sampling instant against the acquisition time, into a sampler that resets
# its 1 pF to VSS before each sample; the datasheet keeps the figures
sampler: build
	signoff sim records/records.toml sampler --corner tt --samples 0 --out build/sampler

# the synthetic ECG record through the model fitted at each corner, against an ideal 98 Hz
# Butterworth, outside CI; it uses the model bench runs that model-sweep leaves in build/model-sweep
ecg: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/ecg_record.py --commit $$(git rev-parse --short HEAD)

# the sequencer through the stock OpenROAD flow into build/flow, timed at the slow and fast corners
flow:
	$(SYSTEM_PYTHON) flow/run_flow.py --out build/flow

# model THD from 10 to 200 mVrms at every locked corner beside the transistors' at slow_cold,
# outside CI; the table goes to doc/model_sweep.rst, failed runs included, and the curves to
# doc/plots/thd_amplitude.png
model-sweep: build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/model_sweep.py

# the drawn cells in build/gds, from the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/draw_core.py

# LU.b and wide-metal spacing of both drawn cells
rules: layout
	status=0; for cell in scp_transconductor bias_mirror; do \
	  echo "$$cell:"; $(PYTHON) layout/rule_check.py build/gds/$$cell.gds || status=1; \
	done; exit $$status

# pictures of the drawn cells in doc/plots
cell-plots: layout
	klayout -zz -r layout/plot_cells.py

clean:
	rm -rf build

# Records outside CI: cutoff against IBIAS, VDDA dropped in ON, input overload and the 2 s wake-up (design review
# R29 to R32), VDDA's rejection over frequency and OUT's shift under VDDA ripple. Each target prints a
# table for the datasheet. It fails when signoff sim fails, and the table script fails on any run
# that printed no figure.
.PHONY: ibias-tolerance supply-drop overload wakeup-long psrr-sweep ripple-record
RECORD_CORNERS := tt,slow_cold,fast_hot,slow_hot,fast_hot_wcs
RECORD_COMMIT = $$(git describe --always --dirty --abbrev=7)

# ac_ibias is the ac deck without the cutoff rows, which miss on purpose away from nominal
IBIAS_TOLERANCE_SCALES := 0.8,0.9,1,1.1,1.2
ibias-tolerance: build
	signoff sim records/records.toml ac_ibias --corner $(RECORD_CORNERS) --samples 0 \
	  --at ibias_scale=$(IBIAS_TOLERANCE_SCALES) -j 2 --out build/ibias-tolerance
	$(PYTHON) tools/record_tables.py ibias --runs build/ibias-tolerance --corners $(RECORD_CORNERS) \
	  --points $(IBIAS_TOLERANCE_SCALES) --commit $(RECORD_COMMIT)

# two corners at a time
SUPPLY_DROP_CORNERS := $(RECORD_CORNERS)
supply-drop: build
	signoff sim records/records.toml supply_drop --corner $(SUPPLY_DROP_CORNERS) --samples 0 -j 2 \
	  --out build/supply-drop
	$(PYTHON) tools/record_tables.py supply-drop --runs build/supply-drop --corners $(SUPPLY_DROP_CORNERS) \
	  --commit $(RECORD_COMMIT)

# the wake-up with a 2 s record, at the corners of the slowest and the fastest reference
WAKEUP_LONG_CORNERS := slow_cold,fast_hot
wakeup-long: build
	signoff sim records/records.toml wakeup_long --corner $(WAKEUP_LONG_CORNERS) --samples 0 -j 2 \
	  --out build/wakeup-long
	$(PYTHON) tools/record_tables.py wakeup-long --runs build/wakeup-long --corners $(WAKEUP_LONG_CORNERS) \
	  --commit $(RECORD_COMMIT)

OVERLOAD_LEVELS := -0.3,0.3
overload: build
	signoff sim records/records.toml overload --corner $(RECORD_CORNERS) --samples 0 \
	  --at overload=$(OVERLOAD_LEVELS) -j 2 --out build/overload
	$(PYTHON) tools/record_tables.py overload --runs build/overload --corners $(RECORD_CORNERS) \
	  --points=$(OVERLOAD_LEVELS) --commit $(RECORD_COMMIT)

# VDDA to OUT from 1 Hz to 1 MHz in the ON state at the five locked corners, and its curves in
# doc/plots/psrr_sweep.png
psrr-sweep: build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim records/records.toml psrr_sweep --corner $(RECORD_CORNERS) --samples 0 -j 2 \
	  --out build/psrr-sweep
	$(PYTHON) tools/record_tables.py psrr-sweep --runs build/psrr-sweep --corners $(RECORD_CORNERS) \
	  --commit $(RECORD_COMMIT)
	$(PYTHON) tools/plot_datasheet.py --psrr-sweep build/psrr-sweep

# OUT's DC shift under 50 mV of 50 Hz on VDDA, at the corner of the slowest reference and at
# fast_hot_wcs. RIPPLE_RECORD_STOP is the record's end, 2 s after the ripple reaches its full
# amplitude at 60 ms. The fit fails when the record is shorter than the shift's time constant.
RIPPLE_RECORD_CORNERS := slow_cold,fast_hot_wcs
RIPPLE_RECORD_STOP := 2.06
ripple-record: build
	signoff sim records/records.toml ripple_record --corner $(RIPPLE_RECORD_CORNERS) --samples 0 \
	  --at record_stop=$(RIPPLE_RECORD_STOP) -j 2 --out build/ripple-record
	$(PYTHON) tools/record_tables.py ripple-record --runs build/ripple-record --corners $(RIPPLE_RECORD_CORNERS) \
	  --points $(RIPPLE_RECORD_STOP) --commit $(RECORD_COMMIT)
