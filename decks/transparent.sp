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
.meas tran t_in_a when v({input_pin})={mid} rise=1
.meas tran t_in_b when v({input_pin})={mid} fall=1
.meas tran t_out_a when v({output_pin})={mid} {a_edge}=last
.meas tran t_out_b when v({output_pin})={mid} {b_edge}=last
.meas tran delay_a param='t_out_a-t_in_a'
.meas tran delay_b param='t_out_b-t_in_b'
.meas tran slew_a trig v({output_pin}) val={a_from} {a_edge}=last targ v({output_pin}) val={a_to} {a_edge}=last
.meas tran slew_b trig v({output_pin}) val={b_from} {b_edge}=last targ v({output_pin}) val={b_to} {b_edge}=last
.control
pre_osdi {osdi}
set num_threads=1
.endc
.end
