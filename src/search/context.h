#pragma once

#include <string>
#include <vector>

#include "cell/cell_config.h"
#include "kit/lef.h"
#include "kit/liberty_header.h"
#include "kit/netlist.h"
#include "measure/waveform.h"
#include "spice/deck.h"

namespace pl {

// A cell with everything read from the kit: netlist, header, grids, conditions
struct CellContext {
  CellConfig cell;
  LibertyHeader header;
  PreparedNetlist netlist;
  SimulationSetup setup;
  Thresholds thresholds;
  CellSize size;
  double ramp_per_slew = 0;  // full ramp = slew x this
  std::string constraint_template;
  std::string delay_template;
  std::vector<double> constraint_index_1;  // constrained pin slew
  std::vector<double> constraint_index_2;  // related pin slew
  std::vector<double> delay_index_1;       // input slew
  std::vector<double> delay_index_2;       // load
  std::string liberty_path;

  double ramp(double slew) const { return slew * ramp_per_slew; }
  double fastest_ramp() const;
};

std::string kit_path(const char* variable, const std::string& tail);
CellContext load_cell_context(const std::string& cell_toml);

}  // namespace pl
