* {title}
.option klu method=gear reltol=1e-3
.temp {temperature}
.include {models}
{netlist}
vvdd vdd 0 {vdd}
vvss vss 0 0
{input_sources}
xdut {ports} {cell}
{nodesets}
.tran {step} {stop} 0 {max_step}
.meas tran out_start find v({output_node}) at=0
.meas tran supply_start find i(vvdd) at=0
.meas tran out_final find v({output_node}) at={stop}
.meas tran supply_final find i(vvdd) at={stop}
.control
pre_osdi {osdi}
set num_threads=1
.endc
.end
