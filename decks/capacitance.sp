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
.tran {step} {stop} 0 {max_step}
.meas tran q_rise integ i(v{measured_node}) from={rise_from} to={rise_to}
.meas tran q_fall integ i(v{measured_node}) from={fall_from} to={fall_to}
.control
pre_osdi {osdi}
set num_threads=1
.endc
.end
