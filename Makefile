# vetfold logic for ngspice's d_cosim, and the project's tests

IVERILOG ?= iverilog
PYTHON ?= python3
# the kit's PCells need the klayout module, which the EDA tools' Python carries
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
NGSPICE_LIB ?= $(abspath $(dir $(shell command -v ngspice))../lib/ngspice)

RTL = rtl/vetfold_cal.sv
COSIM_TOP = rtl/vetfold_cal_cosim.sv
IVERILOG_FLAGS = -g2012 -Wall -Wno-timescale

.PHONY: all deps rtl gds extracted rule-check layout-picture test check top crossings offset-draw model-records clean

all: rtl

# Python packages that the scripts and tests import, in both Pythons. A stamp
# keeps later runs from asking the registry again.
DEPS_STAMP = build/deps.stamp
deps: $(DEPS_STAMP)

$(DEPS_STAMP):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib gdstk
	$(LAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check gdstk
	@$(LAYOUT_PYTHON) -c "import klayout.db" || { echo "missing tool: klayout module in $(LAYOUT_PYTHON)"; exit 1; }
	@mkdir -p $(dir $@)
	touch $@

rtl: build/rtl/vetfold_cal.vvp

# The wrapper goes first, so vetfold_cal takes its timescale. d_cosim loads
# ivlng from ngspice's library folder at run time, so a missing one stops here
# rather than in a bench.
build/rtl/vetfold_cal.vvp: $(COSIM_TOP) $(RTL)
	@test -f $(NGSPICE_LIB)/ivlng.so -a -f $(NGSPICE_LIB)/ivlng.vpi || \
		{ echo "ivlng.so and ivlng.vpi not found in $(NGSPICE_LIB)"; exit 1; }
	@mkdir -p $(dir $@)
	$(IVERILOG) $(IVERILOG_FLAGS) -s vetfold_cal_cosim -o $@ $(COSIM_TOP) $(RTL)

# drawn ota_core, always rebuilt from the schematic's sizes (a second or two)
gds: deps
	$(LAYOUT_PYTHON) layout/ota_core.py

# The core as Magic extracts it, one device a finger, which signoff/ota_core.toml
# judges, and the same netlist with its fingers merged into the schematic's
# devices and named as the schematic names them, which the benches of the
# whole circuit simulate (cal_range reaches the input pair and T5 by name).
extracted: gds
	signoff extract signoff/ota_core.toml ota_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/ota_core.spice build/extracted/ota_core_merged.spice \
		--names spice/ota_core.spice

# our own LU.b and wide-metal spacing measure on the drawn core
rule-check: gds
	$(PYTHON) scripts/rule_check.py build/gds/ota_core.gds

# picture of the drawn core with its matched groups
layout-picture: gds
	$(PYTHON) scripts/plot_layout.py build/gds/ota_core.gds build/gds/ota_core_groups.json \
		--output doc/ota_core_layout.png

# tests/test_sequence.py compiles and runs the Icarus sequence bench
test: deps rtl
	$(PYTHON) -m pytest -q tests/

# the whole circuit at typical, nominal only, with a plot of the outputs and the trim code
top: deps rtl extracted
	signoff sim signoff/vetfold.toml top --corner tt_27C_1v20 --samples 0 --out build/top
	SIGNOFF_DIR=$(CURDIR)/build/top/spec/top/tt_27C_1v20 \
		$(PYTHON) scripts/plot_top.py --output $(CURDIR)/doc/top_tt.png

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSING_JOBS ?= 2
crossings: rtl extracted
	$(PYTHON) scripts/crossings.py run --out build/crossings --jobs $(CROSSING_JOBS)
	$(PYTHON) scripts/crossings.py table --out build/crossings --output doc/crossings.rst

# 30 mismatch samples at ff -40 C 1.32 V, outside CI, and their table
# Our own draw, apart from the five of CI (seeds 1 to 5) and from the draw of
# seed 2612 on which the bottom-plate fix was found (Design notes).
OFFSET_DRAW_SEED = 2701
offset-draw: deps rtl extracted
	signoff sim signoff/vetfold.toml top --corner ff_m40C_1v32 --samples 30 \
		--seed $(OFFSET_DRAW_SEED) --out build/offset_draw
	$(PYTHON) scripts/offset_table.py table --runs build/offset_draw/spec/top \
		--output doc/offset_draw.rst \
		--title "Offsets of 30 samples at ff_m40C_1v32, seed $(OFFSET_DRAW_SEED), extracted core, commit $(shell git rev-parse --short HEAD)"

# The calibration on the model and the logic, 1001 raw offsets over the trim
# range a corner and a sine of 1024 cycles, outside CI. The model bench runs
# two corners at a time, then MODEL_RECORDS_JOBS vvp at a time, one thread
# each, on the extracted core.
MODEL_RECORDS_JOBS ?= 3
MODEL_RECORDS_OUT = build/model_records
MODEL_RECORDS_CORNERS = tt_27C_1v20 ss_85C_1v08 ss_m40C_1v08 ff_m40C_1v32
model-records: deps rtl extracted
	printf '%s\n' $(MODEL_RECORDS_CORNERS) | OMP_NUM_THREADS=1 xargs -P 2 -I CORNER \
		signoff sim -j 1 signoff/vetfold.toml model --corner CORNER --out $(MODEL_RECORDS_OUT)/CORNER
	$(PYTHON) scripts/model_records.py cases --out $(MODEL_RECORDS_OUT)
	$(PYTHON) scripts/model_records.py run --out $(MODEL_RECORDS_OUT) --jobs $(MODEL_RECORDS_JOBS)
	$(PYTHON) scripts/model_records.py table --out $(MODEL_RECORDS_OUT) --output doc/model_records.rst

# everything that CI runs: build, signoff of both configurations and the tests
# Every step runs even when one before it fails, so that CI shows them all.
# The tests run beside the sign-off, their report printed after it, which
# takes their few minutes off CI's time. They call no signoff command.
check: deps rtl extracted
	status=0; \
	$(PYTHON) -m pytest -q tests/ > build/pytest.log 2>&1 & tests=$$!; \
	$(PYTHON) scripts/rule_check.py build/gds/ota_core.gds || status=1; \
	signoff run signoff/ota_core.toml || status=1; \
	signoff run signoff/vetfold.toml || status=1; \
	wait $$tests || status=1; \
	echo; echo "== pytest"; cat build/pytest.log; \
	exit $$status

clean:
	rm -rf build/rtl build/gds build/extracted
