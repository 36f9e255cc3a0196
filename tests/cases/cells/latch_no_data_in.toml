# Latch without [storage] data_in
name = "DHLx1_ASAP7_75t_SL"
flavour = "SLVT"
netlist = "asap7sc7p5t_28_SL.sp"
liberty = "asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib"
lef = "asap7sc7p5t_28_SL_1x_220121a.lef"
output = "Q"
output_inverted = false
# About CLK to Q at the smallest slew and load (24.3 ps rising, 22.2 ps falling in our runs).
# Sizes the period and the window of runs; no table value is taken from it
nominal_delay_ps = 24

[storage]
kind = "latch"
variables = ["IQ", "IQN"]
enable = "CLK"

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
kind = "delay"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"

[[arc]]
kind = "delay"
pin = "Q"
related_pin = "D"
timing_type = "combinational"
timing_sense = "positive_unate"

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
