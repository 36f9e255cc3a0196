# Flop with a pulse width that is neither high nor low
name = "DFFHQNx1_ASAP7_75t_R"
flavour = "RVT"
netlist = "asap7sc7p5t_28_R.sp"
liberty = "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
lef = "asap7sc7p5t_28_R_1x_220121a.lef"
output = "QN"
output_inverted = true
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
kind = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"

[[pulse]]
pin = "CLK"
data_pin = "D"
widths = ["high", "wide"]

[[pulse.side]]
when = "D"
sdf_cond = "D == 1'b1"

[[pulse.side]]
when = "!D"
sdf_cond = "D == 1'b0"
