#pragma once

#include <optional>
#include <string>
#include <vector>

namespace pl {

// One table entry (or one pin capacitance) of a cell under one criterion
struct LedgerRow {
  std::string group;        // job that measured it, e.g. setup_rising.D.rise, delay.CLK.QN, pins
  std::string pin;
  std::string related_pin;  // empty for capacitance
  std::string timing_type;  // setup_rising, hold_rising, rising_edge; empty for capacitance
  std::string table;        // rise_constraint, cell_fall, rise_transition, capacitance, ...
  double index_1 = 0;       // constrained or input slew (ps); unused for capacitance
  double index_2 = 0;       // related slew (ps) or load (fF)
  bool has_value = false;
  double value = 0;         // ps or fF
  int runs = 0;
  int cache_hits = 0;
  std::string status;       // ok, cliff, error: ..., unconverged: ...
  std::optional<int> step_divisor;  // constraint rows: the time-step cap was divided by this

  // Linear reference of a constraint entry under this row's criterion; empty on other rows
  // and in ledger parts
  std::optional<double> reference_ps;
  std::optional<double> reference_origin_ps;  // T/4
  std::optional<double> reference_coarse_ps;
  std::optional<double> reference_fine_ps;
  std::optional<int> reference_runs;
  std::string reference_status;  // ok, error: ...
  std::string reference_nonmonotone;  // push-out rows: yes when push-out passed again nearer the edge

  // Side states: a measured row names its state's `when`. An unconditioned row derived from them
  // has no `when` and names in set_by the state whose value it took; it costs no run.
  std::string when;
  std::string set_by;
  bool derived() const { return !set_by.empty(); }
};

// A constraint or delay status that carries a value
bool status_has_value(const std::string& status);

struct LedgerPart {
  std::string cell;
  std::string criterion;
  std::string group;
  std::string measure_hash;
  std::string cell_hash;
  std::vector<LedgerRow> rows;
  std::string path;  // set by read_ledger_part, names the part in join errors
};

// One entry's linear sweep, which serves both criteria
struct ReferenceEntry {
  std::string when;  // side state, empty where the table has none
  double index_1 = 0, index_2 = 0;
  std::optional<double> origin_ps, coarse_ps, fine_ps;
  int runs = 0, cache_hits = 0;
  std::optional<double> passfail_ps, pushout_ps;
  std::optional<bool> pushout_nonmonotone;  // push-out passed again nearer the edge after a failure
  std::string status;  // ok, error: ...
};

struct ReferencePart {
  std::string cell, group, measure_hash, cell_hash, path;  // path is set by read_reference_part
  std::vector<ReferenceEntry> entries;
};

bool is_constraint_table(const std::string& table);

std::vector<LedgerRow> read_ledger(const std::string& path);
void write_ledger(const std::string& path, const std::vector<LedgerRow>& rows);

LedgerPart read_ledger_part(const std::string& path);
void write_ledger_part(const std::string& path, const LedgerPart& part);

ReferencePart read_reference_part(const std::string& path);
void write_reference_part(const std::string& path, const ReferencePart& part);

// Joins the parts of one cell and criterion and fills every constraint row with its reference
// figures; throws on a missing, duplicate or outdated group or reference entry
// The unconditioned table of one group and table from its side states' rows (in the order of the
// cell description): at every point the larger value, taking the figures of the state that set it
// and the first state on a tie. A point where a state has no value has none either, and names that
// state. Throws InputError when the states were not measured at the same points.
std::vector<LedgerRow> unconditioned_rows(const std::vector<LedgerRow>& rows, const std::string& group,
                                          const std::string& table, const std::vector<std::string>& whens);

std::vector<LedgerRow> join_ledger_parts(const std::vector<LedgerPart>& parts,
                                         const std::vector<std::string>& expected_groups,
                                         const std::vector<ReferencePart>& references);

}  // namespace pl
