# The scan flop's pulse tables, read against the kit's kit.lib
name = "SDFHx1_ASAP7_75t_R"
liberty = "kit.lib"

[[pulse]]
pin = "CLK"
data_pin = "D"
widths = ["high", "low"]

[[pulse.side]]
when = "D & !SE & SI"
sdf_cond = "D == 1'b1 && SE == 1'b0 && SI == 1'b1"

[[pulse.side]]
when = "!D & !SE & SI"
sdf_cond = "D == 1'b0 && SE == 1'b0 && SI == 1'b1"
