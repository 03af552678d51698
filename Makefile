# Clovane: generated views. `make` synthesises the control logic to kit cells as SPICE;
# `make sizing` regenerates the gm/ID tables; `make clean` removes what `make` built.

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

.PHONY: all sizing clean

all: $(CTRL_SPICE)

# Yosys's abc hangs under a long TMPDIR: keep it at /tmp.
$(CTRL_V): $(CTRL_RTL) scripts/synth_ctrl.tcl
	mkdir -p $(BUILD) && TMPDIR=/tmp LIBERTY=$(LIBERTY) RTL=$(CTRL_RTL) OUT=$@ $(YOSYS) -q -l $(CTRL_LOG) -c scripts/synth_ctrl.tcl

$(CTRL_SPICE): $(CTRL_V) scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $(CTRL_V) $(CELL_SPICE) $@

sizing:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) sizing/gmid_sweep.py --ngspice $(NGSPICE) --out sizing/tables

clean:
	rm -f $(CTRL_V) $(CTRL_SPICE) $(CTRL_LOG)
