#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "kit/netlist.h"

namespace pl {

// One input edge; times and ramps in ps, ramp from 0% to 100% of the swing
struct Edge {
  double t50 = 0;
  double ramp = 0;
  bool rising = true;
};

struct Stimulus {
  bool start_high = false;
  std::vector<Edge> edges;  // in time order
};

struct SimulationSetup {
  std::string model_path;  // BSIM-CMG model card (.pm)
  std::string osdi_path;
  double vdd = 0;
  double temperature = 0;
};

// Charge through a source over a window, for pin capacitance
struct ChargeWindow {
  std::string name;
  std::string pin;
  double from_ps = 0;
  double to_ps = 0;
};

// Least and greatest value of a node over a window, for glitch peaks
struct ExtremeWindow {
  std::string name;
  std::string node;
  double from_ps = 0;
  double to_ps = 0;
};

struct DeckSpec {
  std::string kind;  // template in decks/: constraint, closing, glitch, delay, capacitance
  std::string title;
  const SimulationSetup* setup = nullptr;
  const PreparedNetlist* netlist = nullptr;
  std::map<std::string, Stimulus> inputs;  // by pin
  std::string clock_pin;                   // the two inputs that the templates drive
  std::string data_pin;
  // Every other input, held at its level for the whole run by a source of its own (a side state)
  std::vector<std::pair<std::string, bool>> held;
  std::string output;
  double load_ff = 0;
  double stop_ps = 0;
  double max_step_ps = 0;
  std::vector<std::string> saved;     // vectors the measurement reads
  std::map<std::string, std::string> fields;  // the kind's own fields (thresholds, edges, windows)
  std::vector<ChargeWindow> charges;
  std::vector<ExtremeWindow> extremes;
};

std::string format_ps(double ps);
std::string source_name(const std::string& pin);
std::string pwl_values(const Stimulus& stimulus, double vdd);
// One DC source a held input; empty where there is none, which leaves the template's line out
std::string held_source_lines(const DeckSpec& spec);

// The filled template: the point for batch ngspice, printing its figures with .meas
std::string standalone_deck(const DeckSpec& spec);
// The deck's lines before .tran: what the session loads
std::vector<std::string> circuit_lines(const DeckSpec& spec);
// The deck's .tran line as a command
std::string tran_line(const DeckSpec& spec);
// Source values of this point, applied to a loaded circuit of the same cell
std::vector<std::string> alter_lines(const DeckSpec& spec);

}  // namespace pl
