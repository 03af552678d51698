# Clovane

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
CORE_PEX  := $(BUILD)/pex/core.spice

all: $(CTRL_SPICE) $(CORE_PEX)

$(CORE_GDS): scripts/draw_core.py
	$(PYTHON) scripts/draw_core.py

# The core's C-only extraction as the benches simulate it: Magic's netlist (signoff extract), one
# instance a finger, with its parallel fingers merged and its dummies dropped.
$(CORE_PEX): $(CORE_GDS) scripts/merge_fingers.py signoff/core.toml design/core.spice
	$(SIGNOFF) extract signoff/core.toml core -D core_pex=
	mkdir -p $(dir $@) && $(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/core.spice $@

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
tt: deps $(CTRL_SPICE) $(CORE_PEX)
	@for b in $(TT_BENCHES); do $(SIGNOFF) sim signoff/clovane.toml $$b --corner tt --samples 0 || exit 1; done

pytest: deps
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; then the open items. signoff's verdict is its last line.
# SIGNOFF_JOBS bench commands run at once, each with one ngspice of its own and the flow on one
# core; SHARED_SLOTS more ngspice runs are lent to whichever bench has runs waiting (two_tone,
# p1db and the model start theirs side by side), so that at most eight simulators share the eight
# cores.
SIGNOFF_JOBS ?= 6
SHARED_SLOTS ?= 2
signoff: $(CTRL_SPICE) $(CORE_PEX)
	@rm -rf $(BUILD)/slots
	@for c in $(CONFIGS); do echo "== signoff run $$c"; CLOVANE_SHARED_SLOTS=$(abspath $(BUILD))/slots:$(SHARED_SLOTS) FLOW_CORES=1 $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$c || exit 1; done
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

test: pytest signoff

# Each block's shortest bench and the model once at the crossings, outside CI; misses are written
# into the page, then fail the target. Only the spec check runs: the lock and goals belong to
# signoff/. CROSSINGS_JOBS benches run at once, each with up to CLOVANE_NGSPICE ngspice runs.
.PHONY: crossings
CROSSINGS := crossings/crossings.toml
CROSSINGS_JOBS ?= 2
CROSSINGS_RUN := $(SIGNOFF) run $(CROSSINGS) --only spec -j $(CROSSINGS_JOBS)
crossings: deps $(CTRL_SPICE) $(CORE_PEX)
	@$(CROSSINGS_RUN); status=$$?; \
	$(PYTHON) scripts/crossings_table.py $(CROSSINGS) build/signoff/crossings doc/crossings.rst \
	  --command "$(CROSSINGS_RUN)" || status=1; exit $$status

# Every gain mode at the locked corners (rf_gain, model, if_band, power at tt) and at the crossings
# (rf_gain, model), outside CI, MODES_JOBS runs at once with one ngspice each; failures and
# refusals go into doc/records/modes.md too, then fail the target.
.PHONY: modes
MODES_JOBS ?= 8
modes: deps $(CTRL_SPICE) $(CORE_PEX)
	$(PYTHON) scripts/modes.py --jobs $(MODES_JOBS) --command "make modes"$(if $(CORNER), --corner $(CORNER))

# The control logic through the stock flow, timed at the slow and fast corners (build/flow).
flow:
	scripts/flow.sh $(BUILD)/flow

# Two-tone records on the extracted core, outside CI, at most CLOVANE_NGSPICE (else 4) ngspice at once. Each writes its page
# in doc/records, failures and refusals too, then fails the target if a run or an aim failed.
.PHONY: code_sweep slope two_tone_corners
# CORNER (commas between corners) and CODES (code_sweep, for example CODES="4 5 6") narrow a
# record; code_sweep keeps the page's sections of the corners it did not run.
RECORDS_OUT ?= build/records
RECORDS_FLAGS ?=
CORNER ?=
CODES ?=
RECORDS_ARGS = $(if $(CORNER),--corner $(CORNER)) $(if $(strip $(CODES)),--codes "$(CODES)")
RECORDS_MAKE = make $@$(if $(CORNER), CORNER=$(CORNER))$(if $(strip $(CODES)), CODES='$(strip $(CODES))')
code_sweep slope two_tone_corners: deps $(CTRL_SPICE) $(CORE_PEX)
	$(PYTHON) scripts/records.py $@ --out $(RECORDS_OUT) --command "$(RECORDS_MAKE)" $(RECORDS_ARGS) $(RECORDS_FLAGS)

# The model bench at the locked corners and at the crossings, one corner a run, TRIM_RULE_JOBS runs at
# once (each with CLOVANE_NGSPICE ngspice runs, default 1); doc/records/trim_rule.md sets the
# composite-null rule's code beside the trim's, and the target fails unless the rule is kept there.
.PHONY: trim_rule
TRIM_RULE_JOBS ?= 2
TRIM_RULE_CONFIGS := signoff/clovane.toml:tt,ss_cold,ss_hot,ff_hot \
  $(CROSSINGS):$(shell $(PYTHON) -c "import tomllib; print(','.join(c['name'] for c in tomllib.load(open('$(CROSSINGS)', 'rb'))['corner']))")
trim_rule: deps $(CTRL_SPICE) $(CORE_PEX)
	@mkdir -p $(RECORDS_OUT)/trim_rule; for entry in $(TRIM_RULE_CONFIGS); do config=$${entry%%:*}; \
	  for corner in $$(echo $${entry#*:} | tr , ' '); do echo "$$config $$corner"; done; done | \
	  CLOVANE_NGSPICE=$${CLOVANE_NGSPICE:-1} xargs -P $(TRIM_RULE_JOBS) -n 2 sh -c \
	    'echo "trim_rule: model at $$1"; $(SIGNOFF) sim "$$0" model --corner "$$1" --samples 0 \
	     --out $(RECORDS_OUT)/trim_rule/$$1 > $(RECORDS_OUT)/trim_rule/$$1.log 2>&1 || \
	     echo "trim_rule: model at $$1 failed, see $(RECORDS_OUT)/trim_rule/$$1.log"'
	$(PYTHON) scripts/trim_rule_table.py doc/records/trim_rule.md $(RECORDS_OUT)/trim_rule/*/ \
	  --config signoff/clovane.toml --config $(CROSSINGS) --command "make trim_rule"

# IIP2 over fixed-seed mismatch samples, 8 at tt and 4 at ss_hot, into doc/records/iip2.md.
.PHONY: iip2
iip2: deps $(CTRL_SPICE) $(CORE_PEX)
	$(PYTHON) scripts/records.py iip2 --out $(RECORDS_OUT) --command "make iip2" $(RECORDS_FLAGS)

sizing:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) sizing/gmid_sweep.py --ngspice $(NGSPICE) --out sizing/tables

clean:
	rm -f $(CTRL_V) $(CTRL_SPICE) $(CTRL_LOG) $(CORE_GDS) $(CORE_PEX)
