# Wake logic targets

LOGIC_BUILD := build/logic
LOGIC_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY := $(LOGIC_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELL_SPICE := $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice
LOGIC_CELL_VERILOG := $(LOGIC_CELLS)/verilog/sg13g2_stdcell.v $(LOGIC_CELLS)/verilog/sg13g2_udp.v
LOGIC_PORTS := clk en ready period_sel3 period_sel2 period_sel1 period_sel0 \
	width_sel3 width_sel2 width_sel1 width_sel0 wake preset

# Icarus reports every edge-sensitive specify path of the cell models it skips
LOGIC_IVERILOG = iverilog -g2012 $(1) 2> $@.log || { cat $@.log; exit 1; }; \
	grep -v 'ifnone with an edge-sensitive path' $@.log || true

.PHONY: synth cosim logic-test logic-cosim-test

synth: $(LOGIC_BUILD)/wake_logic.spice

$(LOGIC_BUILD)/wake_logic.v $(LOGIC_BUILD)/wake_logic.json &: rtl/wake_logic.sv scripts/logic/synth.tcl
	@mkdir -p $(LOGIC_BUILD)
	@echo "synthesising wake_logic"
	yosys -q -l $(LOGIC_BUILD)/synth.log -c scripts/logic/synth.tcl
	python3 scripts/logic/power.py $(LOGIC_BUILD)/wake_logic.json $(LOGIC_LIBERTY)

$(LOGIC_BUILD)/wake_logic.spice: $(LOGIC_BUILD)/wake_logic.json scripts/logic/netlist_to_spice.py
	python3 scripts/logic/netlist_to_spice.py $< $(LOGIC_CELL_SPICE) $@ --ports "$(LOGIC_PORTS)"

cosim: $(LOGIC_BUILD)/wake_logic_cosim.spice

$(LOGIC_BUILD)/wake_logic_cosim.vvp: scripts/logic/wake_logic_cosim.sv rtl/wake_logic.sv
	@mkdir -p $(LOGIC_BUILD)
	@$(call LOGIC_IVERILOG,-o $@ -s wake_logic_cosim $^ $(LOGIC_CELL_VERILOG))

# The co-simulated logic loads clk with the Liberty pin capacitance of its clock inputs, because the kit cells
# on clk made the long transients stop on 'timestep too small'. The phase-current bench instantiates the cells.
$(LOGIC_BUILD)/wake_logic_cosim.spice: $(LOGIC_BUILD)/wake_logic.v $(LOGIC_BUILD)/wake_logic_cosim.vvp \
		scripts/logic/make_cosim.py
	python3 scripts/logic/make_cosim.py $< $(abspath $(LOGIC_BUILD)/wake_logic_cosim.vvp) $@ $(LOGIC_LIBERTY)

$(LOGIC_BUILD)/wake_logic_tb.vvp: tests/logic/wake_logic_tb.sv rtl/wake_logic.sv
	@mkdir -p $(LOGIC_BUILD)
	@$(call LOGIC_IVERILOG,-o $@ -s wake_logic_tb $^ $(LOGIC_CELL_VERILOG))

$(LOGIC_BUILD)/wake_logic_gate_tb.vvp: tests/logic/wake_logic_tb.sv $(LOGIC_BUILD)/wake_logic.v
	@$(call LOGIC_IVERILOG,-o $@ -s wake_logic_tb $^ $(LOGIC_CELL_VERILOG))

$(LOGIC_BUILD)/wake_logic_model_tb.vvp: tests/logic/wake_logic_model_tb.sv model/loop_model.sv rtl/wake_logic.sv
	@mkdir -p $(LOGIC_BUILD)
	@$(call LOGIC_IVERILOG,-o $@ -s wake_logic_model_tb $^ $(LOGIC_CELL_VERILOG))

$(LOGIC_BUILD)/wake_logic_reset_tb.vvp: tests/logic/wake_logic_reset_tb.sv $(LOGIC_BUILD)/wake_logic.v
	@$(call LOGIC_IVERILOG,-o $@ -s wake_logic_reset_tb $^ $(LOGIC_CELL_VERILOG))

# The last two tests print their figure only once they have run to the end, so a crash leaves no line to pass grep
logic-test: $(LOGIC_BUILD)/wake_logic_tb.vvp $(LOGIC_BUILD)/wake_logic_gate_tb.vvp \
		$(LOGIC_BUILD)/wake_logic_model_tb.vvp $(LOGIC_BUILD)/wake_logic_reset_tb.vvp
	@echo "wake_logic testbench on the RTL"
	vvp -n $(LOGIC_BUILD)/wake_logic_tb.vvp
	@echo "wake_logic testbench on the synthesised netlist"
	vvp -n $(LOGIC_BUILD)/wake_logic_gate_tb.vvp
	@echo "wake_logic testbench around the loop model"
	vvp -n $(LOGIC_BUILD)/wake_logic_model_tb.vvp | tee $(LOGIC_BUILD)/wake_logic_model_tb.log
	@grep -qx 'failures 0' $(LOGIC_BUILD)/wake_logic_model_tb.log
	@echo "wake_logic reset test on the synthesised netlist"
	vvp -n $(LOGIC_BUILD)/wake_logic_reset_tb.vvp | tee $(LOGIC_BUILD)/wake_logic_reset_tb.log
	@grep -qx 'unknown_outputs 0' $(LOGIC_BUILD)/wake_logic_reset_tb.log

logic-cosim-test: $(LOGIC_BUILD)/wake_logic_cosim.spice
	@echo "co-simulating the hold-off in ngspice"
	cd tests/logic && ngspice -b cosim_holdoff.spice > ../../$(LOGIC_BUILD)/cosim_holdoff.log 2>&1; \
		status=$$?; grep -E '^(pass|FAIL|wake rises|preset falls|first pulse|running|[0-9]+ passed)' \
		../../$(LOGIC_BUILD)/cosim_holdoff.log; exit $$status
