PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(KIT)/spice/sky130_fd_sc_hd.spice

BUILD   := ../build/rtl
TOP     := lna_wake_seq
PORTS   := clk ena bias_ok mute_req ready

YOSYS   ?= yosys
PYTHON  ?= python3

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

.PHONY: all clean tools
all: $(BUILD)/$(TOP).v $(BUILD)/$(TOP).spice

tools:
	@command -v $(YOSYS) >/dev/null || { echo "rtl: $(YOSYS) not found" >&2; exit 1; }
	@command -v $(PYTHON) >/dev/null || { echo "rtl: $(PYTHON) not found" >&2; exit 1; }
	@test -f $(LIBERTY) || { echo "rtl: Liberty file $(LIBERTY) not found" >&2; exit 1; }
	@test -f $(KIT_SPICE) || { echo "rtl: kit SPICE $(KIT_SPICE) not found" >&2; exit 1; }

# abc writes its temporary files under TMPDIR
$(BUILD)/$(TOP).v: $(TOP).sv synth.tcl | tools
	mkdir -p $(BUILD)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) SOURCE=$(TOP).sv OUTPUT=$@ \
		$(YOSYS) -q -l $(BUILD)/$(TOP).yosys.log -c synth.tcl

$(BUILD)/$(TOP).spice: $(BUILD)/$(TOP).v verilog_to_spice.py | tools
	$(PYTHON) verilog_to_spice.py $< $(KIT_SPICE) $@ --top $(TOP) --ports "$(PORTS)"

clean:
	rm -rf $(BUILD)
