#pragma once

#include <string>
#include <vector>

#include "ledger/ledger.h"
#include "search/context.h"
#include "search/runner.h"

namespace pl {

// Delay and transition of both output edges at one input slew and load: CLK to output, or D to
// Q through an open latch
struct DelayPoint {
  DeckSpec spec;
  std::string input_pin;           // the arc's related pin, whose edges are timed
  double rise_edge_ps = 0;         // input edge whose output edge rises
  double fall_edge_ps = 0;
  bool rise_input_rising = true;   // direction of each of those input edges
  bool fall_input_rising = true;
  double input_ramp_ps = 0;
};

struct DelayFigures {
  bool ok = false;
  std::string reason;
  double cell_rise = 0;
  double cell_fall = 0;
  double rise_transition = 0;
  double fall_transition = 0;
};

// Dispatches on the arc's timing_type: rising_edge and falling_edge, or combinational. With a side
// state the clock's arc moves the state's drive pin and holds the others at their levels.
DelayPoint delay_point(const CellContext& context, const ArcConfig& arc, double input_slew, double load_ff,
                       const SideState* side = nullptr);
DelayFigures judge_delay_run(const CellContext& context, const DelayPoint& point, const RunFigures& run);

// Rows of one delay arc over the delay template's grid
std::vector<LedgerRow> measure_delay_arc(const CellContext& context, Runner& runner, const ArcConfig& arc,
                                         const std::string& group, bool progress, const SideState* side = nullptr);

// Input pin capacitance by charge over swing, in a state where the output holds
struct CapacitancePoint {
  DeckSpec spec;
  std::string rise_window;
  std::string fall_window;
};

// The other data inputs are held at the given levels; without levels, low, except that where the
// pin would not reach the next state the fewest of them are raised that let it (SI needs SE high)
// A data pin can start high and fall first (start_high).
CapacitancePoint capacitance_point(const CellContext& context, const std::string& pin,
                                   const std::vector<std::pair<std::string, bool>>* held = nullptr,
                                   bool start_high = false);
// Every state of the data inputs that a pin's capacitance run holds, all low first; one empty state
// where the run holds none
std::vector<std::vector<std::pair<std::string, bool>>> capacitance_states(const CellContext& context,
                                                                          const std::string& pin);
// Each pin in every state of the other data inputs with the clock idle, so the output holds; each
// table takes the largest charge over the states, as the kit's capacitance does
std::vector<LedgerRow> measure_pin_capacitances(const CellContext& context, Runner& runner,
                                                const std::string& group);

}  // namespace pl
