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
// Time-step cap of a run: a tenth of the ramps that set the measurement, and at most 2 ps. A
// constraint run follows its data ramp and its test edge's clock ramp, a delay run its input ramp.
// The store edge's fast ramp is left to its PWL breakpoints and the simulator's error control.
inline constexpr double kStepRampShare = 0.1;
inline constexpr double kLargestStepPs = 2;
double step_cap_ps(double data_ramp_ps, double clock_ramp_ps);
double step_cap_ps(double input_ramp_ps);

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
  std::string pulse_template;              // cells with pulse-width tables
  std::vector<double> pulse_index;         // clock slew of the pulse
  std::string liberty_path;

  double ramp(double slew) const { return slew * ramp_per_slew; }
  double fastest_ramp() const;
};

std::string kit_path(const char* variable, const std::string& tail);
CellContext load_cell_context(const std::string& cell_toml);

}  // namespace pl
