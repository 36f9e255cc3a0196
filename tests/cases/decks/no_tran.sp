* {title}
.option klu method=gear reltol=1e-3
.temp {temperature}
.include {models}
{netlist}
vvdd vdd 0 {vdd}
vvss vss 0 0
v{clock_node} {clock_node} 0 pwl({clock_pwl})
v{data_node} {data_node} 0 pwl({data_pwl})
{held_sources}
xdut {ports} {cell}
cload {output_node} 0 {load_ff}f
.end
