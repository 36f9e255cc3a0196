#include "grid/joint.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

#include "common/error.h"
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

std::string number_text(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%g", value);
  return text;
}

// The points of one axis over a table's rows, with or without value
std::vector<double> axis_points(const std::vector<LedgerRow>& rows, const std::string& group,
                                const GroupTable& table, int axis) {
  std::set<double> points;
  for (const LedgerRow& row : rows)
    if (row.group == group && row.table == table.first && row.when == table.second)
      points.insert(axis == 1 ? row.index_1 : row.index_2);
  return {points.begin(), points.end()};
}

// Empty when both axes match, else the first axis and point where they part
std::string grid_difference(const std::vector<LedgerRow>& rows, const std::string& group, const GroupTable& first,
                            const GroupTable& second) {
  for (int axis : {1, 2}) {
    std::vector<double> one = axis_points(rows, group, first, axis);
    std::vector<double> other = axis_points(rows, group, second, axis);
    if (one == other) continue;
    std::string where = "axis " + std::to_string(axis);
    for (std::size_t i = 0; i < std::min(one.size(), other.size()); ++i)
      if (one[i] != other[i])
        return where + " point " + std::to_string(i + 1) + " is " + number_text(one[i]) + " with \"" + first.second +
               "\" and " + number_text(other[i]) + " with \"" + second.second + "\"";
    return where + " has " + std::to_string(one.size()) + " points with \"" + first.second + "\" and " +
           std::to_string(other.size()) + " with \"" + second.second + "\"";
  }
  return "";
}

}  // namespace

GroupPlan plan_group(const std::vector<LedgerRow>& rows, const std::vector<GroupTable>& tables,
                     const std::vector<double>& shipped_1, const std::vector<double>& shipped_2,
                     const ErrorBound& bound, const std::string& group, bool verbose) {
  // The side states of one table must share one grid, or no slower value can be taken at every point
  std::map<std::string, const GroupTable*> first_state;
  for (const auto& table : tables) {
    if (axis_points(rows, group, table, 1).empty()) continue;
    auto [found, fresh] = first_state.emplace(table.first, &table);
    if (fresh) continue;
    std::string difference = grid_difference(rows, group, *found->second, table);
    if (!difference.empty())
      throw InputError("group " + group + " table " + table.first + ": side states \"" + found->second->second +
                       "\" and \"" + table.second + "\" are not on one grid, " + difference);
  }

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

std::vector<LedgerRow> lift_one_axis(const std::vector<LedgerRow>& rows) {
  std::vector<LedgerRow> lifted;
  for (const LedgerRow& row : rows) {
    if (row.index_2 != 0)
      throw InputError("one-axis row " + row.group + " " + row.table + " at " + number_text(row.index_1) +
                       " has index_2 " + number_text(row.index_2) + ", not 0");
    for (double second : kFlatAxis) {
      LedgerRow copy = row;
      copy.index_2 = second;
      lifted.push_back(copy);
    }
  }
  return lifted;
}

}  // namespace pl
