#pragma once

#include <string>
#include <vector>

namespace pl {

struct PinConfig {
  std::string name;
  std::string direction;  // input or output
  bool clock = false;
  std::string function;   // outputs only
};

struct ArcConfig {
  std::string kind;         // delay or constraint
  std::string pin;          // output for delay, constrained pin for constraint
  std::string related_pin;  // the clock, or a latch's data_in on a combinational arc
  std::string timing_type;  // rising_edge, setup_rising, hold_rising, combinational, ...
  std::string timing_sense; // delay arcs
};

// Pin and storing edge: the active edge of a flop, the closing edge of a latch
struct StorageClock {
  std::string pin;
  bool falling = false;
};

struct CellConfig {
  std::string path;
  std::string name;
  std::string flavour;          // RVT, LVT, SLVT
  std::string netlist;          // file name under $PDK_ROOT/asap7/netlist
  std::string liberty;          // file name under $FLOW_HOME/platforms/asap7/lib/NLDM
  std::string lef;              // file name under $FLOW_HOME/platforms/asap7/lef
  std::string storage;          // ff or latch
  std::vector<std::string> storage_variables;  // IQN, IQNN
  std::string clocked_on;       // ff
  std::string next_state;       // ff
  std::string enable;           // latch: "CLK" is open while CLK is high
  std::string data_in;          // latch
  StorageClock storage_clock;   // from clocked_on or enable, checked against the arcs
  std::string output;           // the output that the constraint runs watch
  bool output_inverted = false; // output shows the complement of the stored D
  double nominal_delay_ps = 0;  // sizes the period and window only
  std::vector<PinConfig> pins;
  std::vector<ArcConfig> arcs;

  const PinConfig& pin(const std::string& name) const;
  // Clock level at which the cell holds its state, so that an input can move without
  // moving the output
  bool idle_high() const;
  std::vector<std::string> groups() const;  // one ledger part each
};

CellConfig read_cell_config(const std::string& path);

}  // namespace pl
