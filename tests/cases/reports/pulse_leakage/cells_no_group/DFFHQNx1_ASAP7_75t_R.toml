# The flop's pulse tables, read against the kit's no_group.lib
name = "DFFHQNx1_ASAP7_75t_R"
liberty = "no_group.lib"

[[pulse]]
pin = "CLK"
data_pin = "D"
widths = ["high", "low"]

[[pulse.side]]
when = "D"
sdf_cond = "D == 1'b1"

[[pulse.side]]
when = "!D"
sdf_cond = "D == 1'b0"
