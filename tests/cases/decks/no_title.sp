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
.meas tran t_clk when v({clock_pin})={mid} {clock_edge}=2
.meas tran t_out when v({output_pin})={mid} {output_edge}=last
.meas tran out_final find v({output_pin}) at={final_at}
.meas tran clk_to_out param='t_out-t_clk'
.control
pre_osdi {osdi}
set num_threads=1
.endc
.end
