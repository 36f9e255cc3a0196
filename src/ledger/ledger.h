#pragma once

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
  std::string status;       // ok, error: ..., unconverged: ...
};

struct LedgerPart {
  std::string cell;
  std::string criterion;
  std::string group;
  std::string measure_hash;
  std::string cell_hash;
  std::vector<LedgerRow> rows;
  std::string path;  // set by read_ledger_part, names the part in join errors
};

std::vector<LedgerRow> read_ledger(const std::string& path);
void write_ledger(const std::string& path, const std::vector<LedgerRow>& rows);

LedgerPart read_ledger_part(const std::string& path);
void write_ledger_part(const std::string& path, const LedgerPart& part);

// Joins the parts of one cell and criterion; throws on a missing, duplicate or outdated group
std::vector<LedgerRow> join_ledger_parts(const std::vector<LedgerPart>& parts,
                                         const std::vector<std::string>& expected_groups);

}  // namespace pl
