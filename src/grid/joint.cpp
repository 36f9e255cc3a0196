#include "grid/joint.h"

#include <cmath>
#include <cstdio>
#include <set>

#include "grid/unseen.h"

namespace pl {

namespace {

std::size_t past_shipped(const std::set<double>& axis, const std::vector<double>& shipped) {
  std::size_t count = 0;
  for (double point : axis) {
    bool known = false;
    for (double ship : shipped) known = known || std::abs(ship - point) < 1e-9;
    count += !known;
  }
  return count;
}

std::string table_text(const GroupTable& table) {
  return table.first + (table.second.empty() ? "" : " when \"" + table.second + "\"");
}

}  // namespace

GroupPlan plan_group(const std::vector<LedgerRow>& rows, const std::vector<GroupTable>& tables,
                     const std::vector<double>& shipped_1, const std::vector<double>& shipped_2,
                     const ErrorBound& bound, const std::string& group, bool verbose) {
  GroupPlan result;
  std::set<double> axis_1, axis_2;
  std::set<double> insert_1, insert_2;
  for (const auto& table : tables) {
    const auto& [name, when] = table;
    if (!table_complete(rows, group, name, when)) {
      result.stop = table_text(table) + " has an entry without value";
      return result;
    }
    UnseenTable grid = table_from_rows(rows, group, name, "ledger", when);
    axis_1.insert(grid.index_1.begin(), grid.index_1.end());
    axis_2.insert(grid.index_2.begin(), grid.index_2.end());
    RefinementPlan plan = plan_refinement(shipped_1, shipped_2, grid.index_1, grid.index_2, grid.values, bound);
    if (verbose)
      std::fprintf(stderr, "refinement %s %s: largest estimate %.3f ps against %.3f ps on axis %d in [%g, %g]%s\n",
                   group.c_str(), table_text(table).c_str(), plan.largest.estimate_ps, plan.largest.half_bound_ps,
                   plan.largest.axis, plan.largest.from, plan.largest.to,
                   plan.misses ? (", " + plan.reason).c_str() : "");
    if (plan.misses) {
      result.stop = table_text(table) + ": " + plan.reason;
      result.misses = true;
      return result;
    }
    insert_1.insert(plan.insert_1.begin(), plan.insert_1.end());
    insert_2.insert(plan.insert_2.begin(), plan.insert_2.end());
  }

  // Each table's plan keeps within the cap alone, but their union may not
  for (int axis : {1, 2}) {
    std::set<double> merged = axis == 1 ? axis_1 : axis_2;
    const std::set<double>& inserted = axis == 1 ? insert_1 : insert_2;
    merged.insert(inserted.begin(), inserted.end());
    std::size_t count = past_shipped(merged, axis == 1 ? shipped_1 : shipped_2);
    if (count > static_cast<std::size_t>(kMaxInsertedPoints)) {
      result.stop = "the tables together need " + std::to_string(count) + " points past the shipped grid on axis " +
                    std::to_string(axis) + ", more than " + std::to_string(kMaxInsertedPoints);
      result.misses = true;
      return result;
    }
  }

  result.insert_1.assign(insert_1.begin(), insert_1.end());
  result.insert_2.assign(insert_2.begin(), insert_2.end());
  if (result.insert_1.empty() && result.insert_2.empty()) result.stop = "no interval needs a point";
  return result;
}

}  // namespace pl
