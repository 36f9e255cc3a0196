# Latch open while CLK is low, with a high pulse table
name = "DHLx1_ASAP7_75t_SL"
flavour = "SLVT"
netlist = "asap7sc7p5t_28_SL.sp"
liberty = "asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib"
lef = "asap7sc7p5t_28_SL_1x_220121a.lef"
output = "Q"
output_inverted = false
nominal_delay_ps = 24

[storage]
kind = "latch"
variables = ["IQ", "IQN"]
enable = "!CLK"
data_in = "D"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[[arc]]
kind = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"

[[pulse]]
pin = "CLK"
data_pin = "D"
widths = ["high"]

[[pulse.side]]
when = "D"
sdf_cond = "D == 1'b1"

[[pulse.side]]
when = "!D"
sdf_cond = "D == 1'b0"
