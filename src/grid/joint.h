#pragma once

#include <string>
#include <utility>
#include <vector>

#include "grid/refine.h"
#include "ledger/ledger.h"

namespace pl {

// Refinement of several tables of one group on one shared grid: the delay arc's four tables,
// or the side states of one constraint table. The tables' midpoints are merged, so every table
// is measured on every inserted line.
struct GroupPlan {
  std::vector<double> insert_1;
  std::vector<double> insert_2;
  std::string stop;  // why refinement ends here, empty while it goes on
  bool misses = false;  // stopped because a table needs more points than an axis may take
};

// A table of the group: its name and side state (when, empty for none)
using GroupTable = std::pair<std::string, std::string>;

// Stops when a table has an entry without value, when a table's own plan misses, or when the
// merged midpoints would take an axis past kMaxInsertedPoints beyond the shipped grid. Throws
// InputError when two side states of one table are not on one grid.
GroupPlan plan_group(const std::vector<LedgerRow>& rows, const std::vector<GroupTable>& tables,
                     const std::vector<double>& shipped_1, const std::vector<double>& shipped_2,
                     const ErrorBound& bound, const std::string& group, bool verbose = true);

// A one-axis table (pulse width over the clock slew) as a two-axis one: every row stands at
// index_2 = 0, 1 and 2 with the same value, so the grid code (refinement, interpolation, unseen
// points) serves it unchanged and finds no curvature on the second axis. Throws InputError on a
// row whose index_2 is not 0.
inline const std::vector<double> kFlatAxis = {0, 1, 2};
std::vector<LedgerRow> lift_one_axis(const std::vector<LedgerRow>& rows);

}  // namespace pl
