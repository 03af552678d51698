# Clovane. `make` synthesises the control logic to kit cells as SPICE and draws the core (build/);
# `make tt` runs the whole mixer at typical and prints its main figures;
# `make test` runs the project's tests, then `signoff run` on each configuration in signoff/,
# then prints signoff/pending; `make sizing` regenerates the gm/ID tables;
# `make plots` draws the layout and the datasheet's plots in doc/plots; `make flow` runs the
# control logic through the kit's stock OpenROAD flow into build/flow; `make code_sweep`,
# `make slope`, `make two_tone_corners` and `make iip2` write two-tone records in doc/records;
# `make clean` removes what `make` built.

PDK_ROOT  ?= /opt/pdk
KIT_HD    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(KIT_HD)/spice/sky130_fd_sc_hd.spice
YOSYS     ?= yosys
PYTHON    ?= python3
NGSPICE   ?= ngspice
BUILD     := build

CTRL_RTL  := rtl/clovane_ctrl.sv
CTRL_V    := $(BUILD)/clovane_ctrl.v
CTRL_SPICE := $(BUILD)/clovane_ctrl.spice
CTRL_LOG  := $(BUILD)/clovane_ctrl.yosys.log

.PHONY: all deps tt test pytest signoff sizing flow clean

SIGNOFF   ?= signoff
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))
TT_BENCHES := rf_gain two_tone power model

CORE_GDS  := $(BUILD)/gds/core.gds

all: $(CTRL_SPICE) $(CORE_GDS)

$(CORE_GDS): scripts/draw_core.py
	$(PYTHON) scripts/draw_core.py

# The layout plot for the docs, drawn with KLayout's Python module, and the datasheet's plots from
# the finished runs in PLOT_RUN and the transistor records in doc/records (not part of all).
PLOT_RUN ?= $(BUILD)/signoff/clovane
.PHONY: plots
plots: deps $(CORE_GDS) scripts/plot_layout.py scripts/plot_datasheet.py
	$(or $(PYTHON_EXE),$(PYTHON)) scripts/plot_layout.py
	PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py $(PLOT_RUN)

# Yosys's abc hangs under a long TMPDIR: keep it at /tmp.
$(CTRL_V): $(CTRL_RTL) scripts/synth_ctrl.tcl
	mkdir -p $(BUILD) && TMPDIR=/tmp LIBERTY=$(LIBERTY) RTL=$(CTRL_RTL) OUT=$@ $(YOSYS) -q -l $(CTRL_LOG) -c scripts/synth_ctrl.tcl

$(CTRL_SPICE): $(CTRL_V) scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $(CTRL_V) $(CELL_SPICE) $@

# Python packages the project imports (numpy, gdstk, matplotlib) and its test runner.
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy gdstk matplotlib pytest

# The main job: the whole mixer on transistors at typical (extracted core), one bench at a time.
tt: deps $(CTRL_SPICE) $(CORE_GDS)
	@for b in $(TT_BENCHES); do $(SIGNOFF) sim signoff/clovane.toml $$b --corner tt --samples 0 || exit 1; done

pytest: deps
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; then the open items. signoff's verdict is its last line.
signoff: $(CTRL_SPICE) $(CORE_GDS)
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

test: pytest signoff

# Each block's shortest bench once at the crossings, outside CI; misses are written into the page,
# then fail the target. Only the spec check runs: the lock and goals belong to signoff/.
.PHONY: crossings
CROSSINGS := crossings/crossings.toml
CROSSINGS_RUN := $(SIGNOFF) run $(CROSSINGS) --only spec -j 2
crossings: deps $(CTRL_SPICE) $(CORE_GDS)
	@$(CROSSINGS_RUN); status=$$?; \
	$(PYTHON) scripts/crossings_table.py $(CROSSINGS) build/signoff/crossings doc/crossings.rst \
	  --command "$(CROSSINGS_RUN)" || status=1; exit $$status

# The control logic through the stock flow, timed at the slow and fast corners (build/flow).
flow:
	scripts/flow.sh $(BUILD)/flow

# Two-tone records on the extracted core, outside CI, at most 4 ngspice at once. Each writes its page
# in doc/records, failures and refusals too, then fails the target if a run or an aim failed.
.PHONY: code_sweep slope two_tone_corners
RECORDS_OUT ?= build/records
RECORDS_FLAGS ?=
code_sweep slope two_tone_corners: deps $(CTRL_SPICE) $(CORE_GDS)
	$(PYTHON) scripts/records.py $@ --out $(RECORDS_OUT) --command "make $@" $(RECORDS_FLAGS)

# IIP2 over fixed-seed mismatch samples, 8 at tt and 4 at ss_hot, into doc/records/iip2.md.
.PHONY: iip2
iip2: deps $(CTRL_SPICE) $(CORE_GDS)
	$(PYTHON) scripts/records.py iip2 --out $(RECORDS_OUT) --command "make iip2" $(RECORDS_FLAGS)

sizing:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) sizing/gmid_sweep.py --ngspice $(NGSPICE) --out sizing/tables

clean:
	rm -f $(CTRL_V) $(CTRL_SPICE) $(CTRL_LOG) $(CORE_GDS)
