# chop_ctrl logic: synthesis to sky130_fd_sc_hd and the SPICE netlist of kit cells.
# Call from the project root as `make -C rtl netlist`; outputs go to build/.
ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   := $(ROOT)/build
PDK_ROOT ?= /opt/pdk
CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
YOSYS   ?= yosys
PYTHON  ?= python3
PORTS   := VDD VSS CLK RST_N CHOP_EN HOLD_PH PH RUN

.PHONY: netlist clean-netlist
netlist: $(BUILD)/chop_ctrl.spice

$(BUILD)/chop_ctrl.v: $(ROOT)/rtl/chop_ctrl.sv $(ROOT)/rtl/synth.tcl
	@mkdir -p $(BUILD)
	cd $(ROOT)/rtl && BUILD_DIR=$(BUILD) PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l $(BUILD)/chop_ctrl_synth.log -c synth.tcl

$(BUILD)/chop_ctrl.spice: $(BUILD)/chop_ctrl.v $(ROOT)/tools/verilog_to_spice.py
	cd $(ROOT) && $(PYTHON) tools/verilog_to_spice.py build/chop_ctrl.v build/chop_ctrl.spice \
	  --lib $(CELLS) --top chop_ctrl --ports "$(PORTS)"

clean-netlist:
	rm -f $(BUILD)/chop_ctrl.v $(BUILD)/chop_ctrl.spice $(BUILD)/chop_ctrl_stat.txt $(BUILD)/chop_ctrl_synth.log
