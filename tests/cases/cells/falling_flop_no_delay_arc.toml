# Falling-edge flop without a delay arc, for the capacitance testbench's clock edge
name = "DFFLQNx2_ASAP7_75t_L"
flavour = "LVT"
netlist = "asap7sc7p5t_28_L.sp"
liberty = "asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib"
lef = "asap7sc7p5t_28_L_1x_220121a.lef"
output = "QN"
output_inverted = true
# Sizes the period and the window of constraint runs; no table value is taken from it
nominal_delay_ps = 48

[storage]
kind = "ff"
variables = ["IQN", "IQNN"]
clocked_on = "!CLK"
next_state = "!D"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "QN"
direction = "output"
function = "IQN"

[[arc]]
kind = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "setup_falling"

[[arc]]
kind = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "hold_falling"
