# Conversion control rules

LOGIC_BUILD = build/logic
LOGIC_RTL   = rtl/conversion_control.sv
LOGIC_COSIM = $(LOGIC_BUILD)/conversion_control_cosim.vvp
LOGIC_VLOG  = iverilog -g2012 -Wall

.PHONY: logic logic-bench logic-reset logic-flow

# Build what the convert bench loads into d_cosim
logic: $(LOGIC_COSIM)

$(LOGIC_COSIM): rtl/conversion_control_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_VLOG) -s conversion_control_cosim -o $@ $^

$(LOGIC_BUILD)/bench.vvp: tests/logic/conversion_control_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_VLOG) -s conversion_control_tb -o $@ $^

$(LOGIC_BUILD)/reset.vvp: tests/logic/conversion_control_reset_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_VLOG) -s conversion_control_reset_tb -o $@ $^

# Run the Icarus benches, which print failures and unknown_outputs
logic-bench: $(LOGIC_BUILD)/bench.vvp
	vvp -n $<

logic-reset: $(LOGIC_BUILD)/reset.vvp
	vvp -n $<

# Take the control through the stock OpenROAD flow
logic-flow:
	python3 flow/run_flow.py
