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

// Reason of each table that misses a gate, keyed by its label, for the Liberty writer
std::map<std::string, std::string> accuracy_misses(const std::vector<TableAccuracy>& tables);

// Push-out minus pass-fail over the entries of one constraint group that both ledgers give a value
struct CriterionGap {
  std::string group;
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

// One gap for each constraint group of the push-out ledger, in the ledger's order. Throws
// InputError naming the group when some of its rows with a reference give reference_nonmonotone
// and others do not.
std::vector<CriterionGap> criterion_gaps(const std::vector<LedgerRow>& pushout, const std::vector<LedgerRow>& passfail);

// Push-out constraint points of one unseen results file and their guard sweeps
struct GuardCount {
  std::size_t points = 0;
  std::size_t guarded = 0;  // guard clear or moved
  std::vector<UnseenResult> moved;  // in the file's order
};

// Throws InputError naming the file and point when a moved point has no direct or found value,
// or when a file of another criterion gives a guard
GuardCount unseen_guard(const UnseenFile& file);

// A left-out item of the Liberty writer ("D/setup_rising/rise_constraint: reason") as a line
// of the omitted file, CELL/TIMING_TYPE/PIN/EDGE, a tab and the reason
std::string omitted_line(const std::string& cell, const std::string& item);

}  // namespace pl
