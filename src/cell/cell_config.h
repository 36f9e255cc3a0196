#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace pl {

struct PinConfig {
  std::string name;
  std::string direction;  // input or output
  bool clock = false;
  std::string function;   // outputs only
};

// One state of the other inputs in which an arc is measured, as Liberty's `when` writes it. A
// constraint's side state sets every input but the clock and the constrained pin; a delay arc's
// sets every input but the clock and the one data pin that its runs move (drive).
struct SideState {
  std::string when;      // as written in the cell description, e.g. "!SE & SI"
  std::string sdf_cond;  // as written, e.g. "SE == 1'b0 && SI == 1'b1"
  std::vector<std::pair<std::string, bool>> levels;  // pin and level, in the order of [[pin]]
  std::string drive;     // delay arcs: the data pin that moves
  int line = 0;          // of its [[arc.side]] table

  bool level(const std::string& pin) const;  // throws when the state does not set the pin
  bool sets(const std::string& pin) const;
  std::string label() const;                 // file-safe name, e.g. SE0_SI1
};

// Boolean expression over pin and variable names in Liberty syntax: ! and a trailing ' negate,
// & * and juxtaposition are and, | + or, ^ exclusive or, with parentheses, 0 and 1
class BoolExpr {
 public:
  BoolExpr() = default;
  static BoolExpr parse(const std::string& text);  // throws std::invalid_argument with the reason
  bool eval(const std::map<std::string, bool>& values) const;  // throws on a name without a value
  std::vector<std::string> names() const;
  // A product of literals (one pin or its complement each), e.g. "!SE & SI"; empty if it is not one
  std::optional<std::vector<std::pair<std::string, bool>>> product() const;

 private:
  struct Node {
    char op = 0;  // 'v' name, 'c' constant, '!', '&', '|', '^'
    std::string name;
    bool constant = false;
    int left = -1, right = -1;
  };
  bool eval(int node, const std::map<std::string, bool>& values) const;
  std::vector<Node> nodes_;
  int root_ = -1;
  friend class BoolParser;
};

struct ArcConfig {
  std::string kind;         // delay or constraint
  std::string pin;          // output for delay, constrained pin for constraint
  std::string related_pin;  // the clock, or a latch's data_in on a combinational arc
  std::string timing_type;  // rising_edge, setup_rising, hold_rising, combinational, ...
  std::string timing_sense; // delay arcs
  std::vector<SideState> sides;  // empty where the cell has no input besides the clock and the pin
};

// The clock's minimum pulse width: one table a pulse (high, low) and side state. Each side state sets
// every input but the clock; its data pin is set to the state's level a quarter period before the
// pulse, and the opposite level is stored before it, so every run moves the output.
struct PulseConfig {
  std::string pin;                  // the storage clock
  std::string data_pin;             // the input that moves before the pulse
  std::vector<std::string> widths;  // "high" (rise_constraint), "low" (fall_constraint)
  std::vector<SideState> sides;     // levels name every input but the clock; drive is data_pin
  int line = 0;

  std::string group(const std::string& width) const;  // min_pulse_width.CLK.high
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
  std::vector<PulseConfig> pulses;  // none, or one for the storage clock
  BoolExpr next_state_expr;     // next_state, or a latch's data_in

  const PinConfig& pin(const std::string& name) const;
  // Clock level at which the cell holds its state, so that an input can move without
  // moving the output
  bool idle_high() const;
  std::vector<std::string> groups() const;  // one ledger part each
  std::vector<std::string> pulse_groups() const;  // min_pulse_width.CLK.high, ...: the pulse ledger's parts
  // Inputs that are neither a clock nor the arc's own pin or related pin: those a side state sets
  std::vector<std::string> side_pins(const ArcConfig& arc) const;
  // Level of the stored next state with the inputs at these levels (ff: next_state, latch: data_in)
  bool next_state_level(const std::map<std::string, bool>& inputs) const;
};

CellConfig read_cell_config(const std::string& path);

}  // namespace pl
