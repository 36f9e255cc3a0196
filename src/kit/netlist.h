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

}  // namespace pl
