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
.meas tran out_max max v({output_pin}) from={window_from} to={final_at}
.meas tran out_min min v({output_pin}) from={window_from} to={final_at}
.meas tran out_final find v({output_pin}) at={final_at}
.control
pre_osdi {osdi}
set num_threads=1
.endc
.end
