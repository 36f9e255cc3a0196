# Flop with a combinational arc from D
name = "DFFHQNx1_ASAP7_75t_R"
flavour = "RVT"
netlist = "asap7sc7p5t_28_R.sp"
liberty = "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
lef = "asap7sc7p5t_28_R_1x_220121a.lef"
output = "QN"
output_inverted = true
# Sizes the period and the window of constraint runs; no table value is taken from it
nominal_delay_ps = 48

[storage]
kind = "ff"
variables = ["IQN", "IQNN"]
clocked_on = "CLK"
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
kind = "delay"
pin = "QN"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"

[[arc]]
kind = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"

[[arc]]
kind = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"

[[arc]]
kind = "delay"
pin = "QN"
related_pin = "D"
timing_type = "combinational"
timing_sense = "negative_unate"
