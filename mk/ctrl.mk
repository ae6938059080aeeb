CTRL_RTL := rtl/ldo_ctrl.sv rtl/ldo_ctrl_clock_gate.sv
CTRL_CELLS_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: ctrl

ctrl: build/ctrl/ldo_ctrl.vvp build/ctrl/ldo_ctrl_syn.v build/ctrl/ldo_ctrl_cells.spice

build/ctrl/ldo_ctrl.vvp: $(CTRL_RTL) rtl/ldo_ctrl_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s ldo_ctrl_cosim -o $@ $^

build/ctrl/ldo_ctrl_syn.v: scripts/synth_ctrl.tcl $(CTRL_RTL)
	@mkdir -p $(dir $@)
	CTRL_SYN_OUT=$@ yosys -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl

build/ctrl/ldo_ctrl_cells.spice: build/ctrl/ldo_ctrl_syn.v ermquietrail/cellnet.py
	python3 -m ermquietrail.cellnet $< --cells $(CTRL_CELLS_SPICE) --top ldo_ctrl -o $@
