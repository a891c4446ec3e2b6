# gain-control logic, paths from the project root

PDK_ROOT    ?= /opt/pdk
LOGIC_BUILD := build/logic
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_RTL   := rtl/gain_ctrl.sv

.PHONY: logic-vvp logic-gates logic-test logic-gatesim

$(LOGIC_BUILD):
	mkdir -p $@

# d_cosim image, path kept lower case because ngspice lowers sim_args
logic-vvp: $(LOGIC_BUILD)/gain_ctrl.vvp

$(LOGIC_BUILD)/gain_ctrl.vvp: rtl/gain_ctrl_cosim.sv $(LOGIC_RTL) | $(LOGIC_BUILD)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s gain_ctrl_cosim -o $@ rtl/gain_ctrl_cosim.sv $(LOGIC_RTL) \
		-l $(LOGIC_CELLS)/verilog/primitives.v -l $(LOGIC_CELLS)/verilog/sky130_fd_sc_hd.v

# routed gate netlist with its wire capacitance, from the OpenROAD flow
logic-gates:
	flow/run.sh --update

# Yosys netlist for the gate-level benches
$(LOGIC_BUILD)/gain_ctrl_gates.v: $(LOGIC_RTL) rtl/synth.ys | $(LOGIC_BUILD)
	ln -sf $(LOGIC_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(LOGIC_BUILD)/cells.lib
	yosys -q -l $(LOGIC_BUILD)/synth.log -s rtl/synth.ys

# benches
logic-test:
	tests/logic/run.sh

logic-gatesim: $(LOGIC_BUILD)/gain_ctrl_gates.v
	tests/logic/run.sh --gates
