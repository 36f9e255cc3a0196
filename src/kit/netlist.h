#pragma once

#include <string>
#include <vector>

namespace pl {

struct PreparedNetlist {
  std::string cell;
  std::vector<std::string> ports;  // .sp order, VSS VDD first
  std::string text;                // PM_ subcircuits and the cell, ready to include
};

// Cell subcircuit and the PM_ subcircuits it instantiates, M renamed to N, W= dropped
PreparedNetlist prepare_netlist(const std::string& sp_path, const std::string& cell);

// The storage node as the simulator names it inside the instance xdut: the gate of every
// transistor that drives the output (those whose drain or source the output's PM_ subcircuit
// joins), e.g. xdut.n_m11_g and xdut.n_m23_g. Throws InputError when the netlist has no PM_
// subcircuit for the output or it joins no transistor.
std::vector<std::string> output_stage_gates(const PreparedNetlist& netlist, const std::string& output);

}  // namespace pl
