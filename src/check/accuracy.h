#pragma once

#include <map>
#include <string>
#include <vector>

#include "grid/refine.h"
#include "grid/unseen.h"
#include "ledger/ledger.h"

namespace pl {

// Bisection and the linear reference agree within this at every constraint entry
inline constexpr double kReferenceBoundPs = 2;

// The shipped grids that refinement started from and unseen points are placed in
struct ShippedGrids {
  std::vector<double> constraint_1, constraint_2;
  std::vector<double> delay_1, delay_2;
};

// Every accuracy figure of one table of a ledger
struct TableAccuracy {
  std::string group, pin, related_pin, timing_type, table;
  std::string when;    // side state, empty for none and for an unconditioned table
  std::string set_by;  // unconditioned tables derived from side states: non-empty (the first row's setter)
  bool constraint = false;

  // Refinement
  std::vector<double> inserted_1, inserted_2;
  IntervalEstimate largest;
  std::string refinement_miss;

  // Linear reference (constraints)
  std::size_t entries = 0;
  double worst_reference_ps = 0;  // bisection - reference, largest in magnitude
  double worst_reference_1 = 0, worst_reference_2 = 0;
  std::string reference_miss;

  // Unseen points
  UnseenVerdict unseen;

  std::string label() const;                        // as the Liberty writer names it (table_label)
  std::string arc(const std::string& cell) const;   // CELL/TIMING_TYPE/PIN/EDGE, as signoff/pending names it
  std::vector<std::string> misses() const;
};

// Tables of the ledger by group, table name and when, constraint and delay tables only
std::vector<UnseenTableKey> timing_tables(const std::vector<LedgerRow>& rows);

// Judges every timing table of one ledger. Throws InputError when the unseen results are
// stale against the ledger's hash, lack a table or a point, or do not parse.
std::vector<TableAccuracy> assess_tables(const std::vector<LedgerRow>& rows, const ShippedGrids& grids,
                                         const UnseenFile& unseen, const std::string& ledger_sha256);

// Judges every pulse-width table of one pulse ledger (one axis over the clock slew, shipped is
// the kit's axis): refinement, the linear reference at every entry and 12 unseen points a table
// on a 7-point axis. Throws as assess_tables does, and on a row that is not min_pulse_width.
std::vector<TableAccuracy> assess_pulse_tables(const std::vector<LedgerRow>& rows, const std::vector<double>& shipped,
                                               const UnseenFile& unseen, const std::string& ledger_sha256);

// Reason of each table that misses a gate, keyed by its label, for the Liberty writer
std::map<std::string, std::string> accuracy_misses(const std::vector<TableAccuracy>& tables);

// The verdict of each table as the Liberty writer applies it: "pass", "left out: " and the table's
// own misses, or, for a table of a side-state set that passes while another of its set misses,
// "left out with its set: " and the members that miss
std::vector<std::string> table_verdicts(const std::vector<TableAccuracy>& tables);

// Push-out minus pass-fail over the entries of one constraint table that both ledgers give a value
struct CriterionGap {
  std::string group;
  std::string when;            // side state, empty for none and for an unconditioned table
  bool unconditioned = false;  // rows derived from the side states (set_by)
  std::size_t pairs = 0;
  std::size_t pushout_without_value = 0;  // entries of the group that push-out left without a value
  double median_ps = 0;
  double least_ps = 0, greatest_ps = 0;
  double least_1 = 0, least_2 = 0, greatest_1 = 0, greatest_2 = 0;

  std::size_t cliff = 0;  // push-out entries with status cliff
  // False for a ledger written before the reference recorded reference_nonmonotone
  bool nonmonotone_recorded = false;
  // Entries whose reference saw push-out pass again after a failure, by index_1, then index_2
  std::vector<std::pair<double, double>> ill_conditioned;
};

// One gap for each constraint table (group, when, derived or not) of the push-out ledger, in the
// ledger's order. Rows are paired with pass-fail rows of the same table only. Throws InputError
// naming the table when some of its rows with a reference give reference_nonmonotone and others
// do not, when an entry is given twice in either ledger, or when a row gives both when and set_by.
std::vector<CriterionGap> criterion_gaps(const std::vector<LedgerRow>& pushout, const std::vector<LedgerRow>& passfail);

// Push-out constraint points of one unseen results file and their guard sweeps
struct GuardCount {
  std::size_t points = 0;
  std::size_t guarded = 0;  // guard clear or moved
  std::vector<UnseenResult> moved;  // in the file's order
};

// Unconditioned points (set_by) are derived from their side states' points and are not counted.
// Throws InputError naming the file and point when a moved point has no direct or found value,
// or when a file of another criterion gives a guard
GuardCount unseen_guard(const UnseenFile& file);

// The side states of one table against each other, from one ledger
struct SideStateDifference {
  std::string other;        // the state subtracted from the first
  std::size_t points = 0;   // points where both give a value
  std::size_t without_value = 0;
  double median_ps = 0, least_ps = 0, greatest_ps = 0;
  double least_1 = 0, least_2 = 0, greatest_1 = 0, greatest_2 = 0;
};

struct SideStateSpread {
  std::string group, table;
  std::vector<std::string> whens;                // in the order of the cell description
  std::vector<SideStateDifference> differences;  // the first state minus each later one
  std::vector<std::size_t> set_by;               // unconditioned entries with a value that each state sets
  std::size_t unconditioned = 0;                 // unconditioned entries
};

// Throws InputError naming the table when a side state or the unconditioned table has no rows, an
// entry is given twice, the side states and the unconditioned table are not on one grid, a row names
// a side state that whens does not list, or an unconditioned entry's set_by or value is not that of
// the larger side state (the first on a tie, or the first without a value)
SideStateSpread side_state_spread(const std::vector<LedgerRow>& rows, const std::string& group,
                                  const std::string& table, const std::vector<std::string>& whens);

// A left-out item of the Liberty writer ("D/setup_rising/rise_constraint: reason") as a line
// of the omitted file, CELL/TIMING_TYPE/PIN/EDGE, a tab and the reason
std::string omitted_line(const std::string& cell, const std::string& item);

}  // namespace pl
