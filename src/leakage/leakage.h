#pragma once

#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "cache/cache.h"
#include "cell/cell_config.h"
#include "kit/liberty_header.h"
#include "ledger/ledger.h"
#include "search/context.h"
#include "spice/session.h"

namespace pl {

// Supply pin whose leakage_power groups name the states
inline constexpr const char* kLeakageSupply = "VDD";
// A node is on a rail when it lies within this share of the supply from it
inline constexpr double kLeakageRailShare = 0.1;

// One state of the kit's leakage_power groups: every input and the output at a level
struct LeakageState {
  std::string when;   // as the kit writes it, e.g. (CLK * D * !QN)
  std::string where;  // file and line of the when
  std::vector<std::pair<std::string, bool>> inputs;  // every input, in the order of [[pin]]
  bool output_high = false;

  bool input(const std::string& pin) const;
};

// The levels of one when over the cell's inputs and output. The when must set each of them exactly
// once; anything else throws InputError naming `where`.
LeakageState parse_leakage_state(const CellConfig& cell, const std::string& when, const std::string& where);

// Every state of the cell's leakage_power groups on VDD in its kit library, in the kit's order
std::vector<LeakageState> kit_leakage_states(const CellConfig& cell, const std::string& liberty_path);

// Why the cell cannot hold the state, or empty where it can
std::string unholdable_reason(const CellConfig& cell, const LeakageState& state);

// Levels of the inputs besides the storage clock that store the state's value at the storing edge,
// fewest pins changed from the state's own levels first; empty where none do
std::vector<std::map<std::string, bool>> store_levels(const CellConfig& cell, const LeakageState& state);

// Watts of one leakage_power_unit ("1pW", "10nW", ...); throws InputError on anything else
double leakage_unit_watts(const std::string& unit);
// The same of the header's leakage_power_unit; throws naming the file and line
double header_leakage_unit_watts(const LibertyHeader& header);
// Supply current drawn from VDD (A) times the supply (V), in units of `unit_watts`
double leakage_in_unit(double current_a, double vdd, double unit_watts);
// cell_leakage_power: the mean of the states' values; throws when a state has no value
double mean_leakage(const std::vector<LedgerRow>& rows);

// A filled decks/leakage.sp
struct LeakageDeck {
  std::string text;
  double stop_ps = 0;
};

// The storing transient: inputs at the store levels, the storing edge (a latch opens and closes),
// then the clock and the other inputs move to the state's levels and hold
LeakageDeck store_deck(const CellContext& context, const LeakageState& state,
                       const std::map<std::string, bool>& store);
// The operating point: inputs held at the state's levels and every node that the transient
// reports nodeset to its final value. Batch ngspice prints the point as supply_start and out_start.
LeakageDeck hold_deck(const CellContext& context, const LeakageState& state,
                      const std::map<std::string, double>& stored);

// Vectors that name circuit nodes: not time, a branch current or a device's own node
bool is_circuit_node(const std::string& vector);

// Verdict on one state from the transient's final values and the operating point: the output on the
// rail that the when names and the storage nodes (the output stage's gates) on the other, after the
// transient and at the operating point; a storage node that solves on the other rail is the other
// stored value
struct LeakageJudgement {
  bool ok = false;
  double current_a = 0;  // drawn from VDD at the operating point
  std::string reason;
};
LeakageJudgement judge_leakage(const std::map<std::string, double>& stored, const std::map<std::string, double>& held,
                               const std::string& output, bool output_high, double vdd,
                               const std::vector<std::string>& storage_nodes);

struct LeakageRun {
  bool error = false;  // ngspice failed
  std::string reason;
  bool from_cache = false;
  std::map<std::string, double> stored;  // every vector at the transient's end
  std::map<std::string, double> held;    // every vector at the operating point
  std::string store_deck;                // the transient that set the state
};

// Runs states through one session with the run cache in front. A state is stored with the first
// store levels whose transient ngspice completes, because the scan flop has input levels at which
// ngspice finds no operating point to start from.
class LeakageRunner {
 public:
  LeakageRunner(const CellContext& context, const CacheFiles& cache_files);

  LeakageRun run(const LeakageState& state);
  std::string key(const LeakageDeck& store);

  int runs() const { return runs_; }
  int cache_hits() const { return cache_hits_; }

 private:
  SpiceSession& session();

  const CellContext& context_;
  RunCache cache_;
  std::unique_ptr<SpiceSession> session_;
  std::string model_hashes_;
  int runs_ = 0;
  int cache_hits_ = 0;
};

// One ledger row of a state: its value in the header's unit, or its error
struct LeakageEntry {
  LedgerRow row;
  double seconds = 0;
  std::string store_deck;  // standalone decks of the run, empty where none ran
  std::string hold_deck;
};
LeakageEntry measure_leakage_state(const CellContext& context, LeakageRunner& runner, const LeakageState& state,
                                   double unit_watts);

}  // namespace pl
