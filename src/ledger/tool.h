#pragma once

#include <string>

namespace pl {

// Time-step caps of the tools that measured the ledgers: a tenth of the grid's fastest ramp, or
// on edge arcs a tenth of the ramps that set the measurement (the rule of this tool,
// constraint_step_cap_ps)
inline constexpr const char* kStepCapFastestRamp = "fastest ramp";
inline constexpr const char* kStepCapMeasuredEdges = "measured edges";

// The tool that measured a joined ledger, kept beside it as CELL.tool
struct ToolRecord {
  std::string command;       // pushout subcommand that wrote the file (join, tool-file)
  std::string cell;
  std::string criterion;
  std::string measure_hash;  // SHA-256 of the measuring code, as in the ledger parts
  std::string cell_hash;     // SHA-256 of the cell description, as in the ledger parts
  std::string step_cap;      // kStepCapFastestRamp or kStepCapMeasuredEdges
  std::string ngspice;       // empty unless the parts carry the simulator's version
  std::string note;          // empty, or one line on where the hashes came from
};

// ledger/pushout/CELL.csv gives ledger/pushout/CELL.tool
std::string tool_path(const std::string& ledger_path);

ToolRecord read_tool_record(const std::string& path);
void write_tool_record(const std::string& path, const ToolRecord& record);

}  // namespace pl
