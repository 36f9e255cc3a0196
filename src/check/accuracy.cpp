#include "check/accuracy.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

#include "common/error.h"
#include "grid/joint.h"
#include "liberty/writer.h"

namespace pl {

namespace {

std::string number(double value, const char* pattern = "%.4g") {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

bool is_constraint(const std::string& table) { return table == "rise_constraint" || table == "fall_constraint"; }

bool is_delay(const std::string& table) {
  return table == "cell_rise" || table == "cell_fall" || table == "rise_transition" || table == "fall_transition";
}

std::vector<double> added(const std::vector<double>& axis, const std::vector<double>& shipped) {
  std::vector<double> points;
  for (double point : axis) {
    bool known = false;
    for (double ship : shipped) known |= std::abs(ship - point) < 1e-9;
    if (!known) points.push_back(point);
  }
  return points;
}

// One verdict a table, in the order of tables. A table with an entry without value cannot be
// interpolated, so it has no unseen point.
std::vector<UnseenVerdict> unseen_verdicts(const std::vector<LedgerRow>& rows, const std::vector<UnseenTableKey>& tables,
                                           const UnseenFile& unseen, const std::string& ledger_sha256,
                                           std::size_t points) {
  std::vector<UnseenTableKey> complete;
  for (const auto& table : tables)
    if (table_complete(rows, table.group, table.table, table.when)) complete.push_back(table);
  std::vector<UnseenVerdict> judged = judge_unseen(unseen, ledger_sha256, complete, points);
  std::vector<UnseenVerdict> verdicts;
  for (const auto& key : tables) {
    auto found = std::find_if(judged.begin(), judged.end(), [&](const UnseenVerdict& verdict) {
      return verdict.group == key.group && verdict.table == key.table && verdict.when == key.when;
    });
    if (found != judged.end()) {
      verdicts.push_back(*found);
      continue;
    }
    UnseenVerdict none;
    none.group = key.group;
    none.table = key.table;
    none.when = key.when;
    none.reason = "no value at " + first_entry_without_value(rows, key.group, key.table, key.when) +
                  ", so no unseen point";
    verdicts.push_back(none);
  }

  return verdicts;
}

// Refinement: the committed table against the estimate, with no run. An unconditioned table
// derived from side states is refined through them, on their shared grid.
void judge_refinement(TableAccuracy& accuracy, const std::vector<LedgerRow>& rows, const std::vector<double>& shipped_1,
                      const std::vector<double>& shipped_2) {
  const std::string& group = accuracy.group;
  const std::string& name = accuracy.table;
  const std::string& when = accuracy.when;
  if (!accuracy.set_by.empty() || !table_complete(rows, group, name, when)) return;
  UnseenTable table = table_from_rows(rows, group, name, "ledger", when);
  accuracy.inserted_1 = added(table.index_1, shipped_1);
  accuracy.inserted_2 = added(table.index_2, shipped_2);
  RefinementPlan plan = plan_refinement(shipped_1, shipped_2, table.index_1, table.index_2, table.values,
                                        accuracy.constraint ? constraint_bound() : delay_bound());
  accuracy.largest = plan.largest;
  if (plan.misses) {
    accuracy.refinement_miss = plan.reason;
  } else if (!plan.done()) {
    accuracy.refinement_miss = "refinement not finished: estimate " + number(plan.largest.estimate_ps) + " ps over " +
                               number(plan.largest.half_bound_ps) + " ps in [" + number(plan.largest.from, "%g") +
                               ", " + number(plan.largest.to, "%g") + "] on axis " +
                               std::to_string(plan.largest.axis);
  }
}

// Linear reference at every entry of a constraint table
void judge_reference(TableAccuracy& accuracy, const std::vector<LedgerRow>& rows, bool one_axis = false) {
  bool first = true;
  auto entry_text = [&](double index_1, double index_2) {
    return one_axis ? number(index_1, "%g") : number(index_1, "%g") + ":" + number(index_2, "%g");
  };
  for (const auto& row : rows) {
    if (row.group != accuracy.group || row.table != accuracy.table || row.when != accuracy.when || !row.has_value)
      continue;
    if (row.reference_status != "ok" || !row.reference_ps) {
      if (accuracy.reference_miss.empty())
        accuracy.reference_miss =
            "no linear reference at " + entry_text(row.index_1, row.index_2) + " (" + row.reference_status + ")";
      continue;
    }
    double difference = row.value - *row.reference_ps;
    if (first || std::abs(difference) > std::abs(accuracy.worst_reference_ps)) {
      first = false;
      accuracy.worst_reference_ps = difference;
      accuracy.worst_reference_1 = row.index_1;
      accuracy.worst_reference_2 = row.index_2;
    }
  }
  if (accuracy.reference_miss.empty() && std::abs(accuracy.worst_reference_ps) > kReferenceBoundPs) {
    accuracy.reference_miss = "linear reference " + number(std::abs(accuracy.worst_reference_ps), "%.2f") +
                              " ps over 2 ps at " + entry_text(accuracy.worst_reference_1, accuracy.worst_reference_2);
  }
}

}  // namespace

std::string TableAccuracy::label() const { return table_label(pin, timing_type, table, when); }

std::string TableAccuracy::arc(const std::string& cell) const {
  std::string edge = table == "rise_constraint" ? "rise" : table == "fall_constraint" ? "fall" : table;
  return cell + "/" + timing_type + "/" + pin + "/" + edge;
}

std::vector<std::string> TableAccuracy::misses() const {
  std::vector<std::string> list;
  for (const std::string* reason : {&refinement_miss, &reference_miss, &unseen.reason}) {
    if (!reason->empty()) list.push_back(*reason);
  }
  return list;
}

std::vector<UnseenTableKey> timing_tables(const std::vector<LedgerRow>& rows) {
  std::vector<UnseenTableKey> tables;
  std::set<UnseenTableKey> seen;
  for (const auto& row : rows) {
    if (!is_constraint(row.table) && !is_delay(row.table)) continue;
    UnseenTableKey key{row.group, row.table, row.when};
    if (seen.insert(key).second) tables.push_back(key);
  }
  return tables;
}

std::vector<TableAccuracy> assess_tables(const std::vector<LedgerRow>& rows, const ShippedGrids& grids,
                                         const UnseenFile& unseen, const std::string& ledger_sha256) {
  auto tables = timing_tables(rows);
  std::size_t points = unseen_points(grids.constraint_1, grids.constraint_2).size();
  if (unseen_points(grids.delay_1, grids.delay_2).size() != points)
    throw InputError("constraint and delay grids give different numbers of unseen points");

  std::vector<UnseenVerdict> verdicts = unseen_verdicts(rows, tables, unseen, ledger_sha256, points);
  std::vector<TableAccuracy> result;
  for (std::size_t k = 0; k < tables.size(); ++k) {
    const std::string& group = tables[k].group;
    const std::string& name = tables[k].table;
    const std::string& when = tables[k].when;
    TableAccuracy accuracy;
    accuracy.group = group;
    accuracy.table = name;
    accuracy.when = when;
    accuracy.constraint = is_constraint(name);
    accuracy.unseen = verdicts[k];
    for (const auto& row : rows) {
      if (row.group != group || row.table != name || row.when != when) continue;
      accuracy.pin = row.pin;
      accuracy.related_pin = row.related_pin;
      accuracy.timing_type = row.timing_type;
      if (accuracy.set_by.empty()) accuracy.set_by = row.set_by;
      ++accuracy.entries;
    }

    const auto& shipped_1 = accuracy.constraint ? grids.constraint_1 : grids.delay_1;
    const auto& shipped_2 = accuracy.constraint ? grids.constraint_2 : grids.delay_2;
    judge_refinement(accuracy, rows, shipped_1, shipped_2);
    if (accuracy.constraint) judge_reference(accuracy, rows);
    result.push_back(accuracy);
  }
  return result;
}

std::vector<TableAccuracy> assess_pulse_tables(const std::vector<LedgerRow>& rows, const std::vector<double>& shipped,
                                               const UnseenFile& unseen, const std::string& ledger_sha256) {
  auto tables = timing_tables(rows);
  if (shipped.size() < 2) throw InputError("a pulse-width axis needs two points or more");
  std::vector<UnseenVerdict> verdicts = unseen_verdicts(rows, tables, unseen, ledger_sha256, 2 * (shipped.size() - 1));
  std::vector<LedgerRow> lifted = lift_one_axis(rows);
  std::vector<TableAccuracy> result;
  for (std::size_t k = 0; k < tables.size(); ++k) {
    TableAccuracy accuracy;
    accuracy.group = tables[k].group;
    accuracy.table = tables[k].table;
    accuracy.when = tables[k].when;
    accuracy.constraint = true;
    accuracy.unseen = verdicts[k];
    for (const auto& row : rows) {
      if (row.group != accuracy.group || row.table != accuracy.table || row.when != accuracy.when) continue;
      if (row.timing_type != "min_pulse_width")
        throw InputError("pulse-width ledger holds a " + row.timing_type + " row of group " + row.group);
      accuracy.pin = row.pin;
      accuracy.related_pin = row.related_pin;
      accuracy.timing_type = row.timing_type;
      if (accuracy.set_by.empty()) accuracy.set_by = row.set_by;
      ++accuracy.entries;
    }
    judge_refinement(accuracy, lifted, shipped, kFlatAxis);
    judge_reference(accuracy, rows, true);
    result.push_back(accuracy);
  }
  return result;
}

std::map<std::string, std::string> accuracy_misses(const std::vector<TableAccuracy>& tables) {
  std::map<std::string, std::string> misses;
  for (const auto& table : tables) {
    std::string reason;
    for (const auto& miss : table.misses()) reason += (reason.empty() ? "" : "; ") + miss;
    if (!reason.empty()) misses[table.label()] = reason;
  }
  return misses;
}

std::string omitted_line(const std::string& cell, const std::string& item) {
  auto colon = item.find(": ");
  if (colon == std::string::npos) throw std::runtime_error("left-out item '" + item + "' gives no reason");
  std::string label = item.substr(0, colon);
  std::string reason = item.substr(colon + 2);
  std::vector<std::string> parts;
  std::size_t from = 0;
  for (std::size_t slash; (slash = label.find('/', from)) != std::string::npos; from = slash + 1)
    parts.push_back(label.substr(from, slash - from));
  parts.push_back(label.substr(from));
  for (const auto& part : parts)
    if (part.empty()) throw std::runtime_error("left-out item '" + item + "' names no table");

  std::string arc;
  if (parts.size() == 3) {
    std::string edge = parts[2] == "rise_constraint" ? "rise" : parts[2] == "fall_constraint" ? "fall" : parts[2];
    arc = cell + "/" + parts[1] + "/" + parts[0] + "/" + edge;
  } else if (parts.size() == 2) {
    arc = cell + "/pin/" + parts[0] + "/" + parts[1];
  } else {
    throw std::runtime_error("left-out item '" + item + "' names no table");
  }
  for (char& c : reason)
    if (c == '\t' || c == '\n' || c == '\r') c = ' ';
  return arc + "\t" + reason;
}

namespace {

// A table of one group: its side state, or derived from the side states
using TableKey = std::tuple<std::string, std::string, bool>;

TableKey table_key(const LedgerRow& row) { return {row.group, row.when, row.derived()}; }

std::string table_text(const TableKey& key) {
  const auto& [group, when, derived] = key;
  return group + (derived ? " unconditioned" : when.empty() ? "" : " when \"" + when + "\"");
}

std::string entry_of(double index_1, double index_2) { return number(index_1, "%g") + ":" + number(index_2, "%g"); }

}  // namespace

std::vector<CriterionGap> criterion_gaps(const std::vector<LedgerRow>& pushout, const std::vector<LedgerRow>& passfail) {
  for (const auto* rows : {&pushout, &passfail})
    for (const auto& row : *rows)
      if (!row.when.empty() && row.derived())
        throw InputError(row.group + " " + entry_of(row.index_1, row.index_2) + ": when \"" + row.when +
                         "\" and set_by \"" + row.set_by + "\" on one row, so it is neither measured nor derived");

  using EntryKey = std::tuple<std::string, std::string, bool, double, double>;
  auto entry_key = [](const LedgerRow& row) {
    return EntryKey(row.group, row.when, row.derived(), row.index_1, row.index_2);
  };
  std::map<EntryKey, double> passfail_values;
  std::set<EntryKey> passfail_entries;
  for (const auto& row : passfail) {
    if (!is_constraint_table(row.table)) continue;
    if (!passfail_entries.insert(entry_key(row)).second)
      throw InputError("pass-fail " + table_text(table_key(row)) + ": " + entry_of(row.index_1, row.index_2) +
                       " is given twice");
    if (row.has_value) passfail_values[entry_key(row)] = row.value;
  }

  std::vector<CriterionGap> gaps;
  std::map<TableKey, std::vector<std::tuple<double, double, double>>> differences;
  std::map<TableKey, std::pair<std::size_t, std::size_t>> flagged_of;  // swept rows with and without a flag
  std::set<EntryKey> pushout_entries;
  for (const auto& row : pushout) {
    if (!is_constraint_table(row.table)) continue;
    TableKey key = table_key(row);
    if (!pushout_entries.insert(entry_key(row)).second)
      throw InputError("push-out " + table_text(key) + ": " + entry_of(row.index_1, row.index_2) + " is given twice");
    auto gap = std::find_if(gaps.begin(), gaps.end(), [&](const CriterionGap& item) {
      return item.group == row.group && item.when == row.when && item.unconditioned == row.derived();
    });
    if (gap == gaps.end()) {
      gaps.push_back({});
      gaps.back().group = row.group;
      gaps.back().when = row.when;
      gaps.back().unconditioned = row.derived();
      gap = gaps.end() - 1;
    }

    // A reference that ended in error has no flag in any format, so only swept entries count
    if (row.reference_status == "ok") {
      auto& [given, missing] = flagged_of[key];
      ++(row.reference_nonmonotone.empty() ? missing : given);
    }
    if (row.reference_nonmonotone == "yes") gap->ill_conditioned.emplace_back(row.index_1, row.index_2);
    if (row.status == "cliff") ++gap->cliff;

    if (!row.has_value) {
      ++gap->pushout_without_value;
      continue;
    }
    auto other = passfail_values.find(entry_key(row));
    if (other != passfail_values.end())
      differences[key].emplace_back(row.value - other->second, row.index_1, row.index_2);
  }

  for (auto& gap : gaps) {
    TableKey key(gap.group, gap.when, gap.unconditioned);
    auto [given, missing] = flagged_of[key];
    if (given && missing) {
      throw InputError("push-out group " + table_text(key) + ": reference_nonmonotone given on " +
                       std::to_string(given) + " entries and empty on " + std::to_string(missing) +
                       ", so the table cannot be judged");
    }
    gap.nonmonotone_recorded = given > 0;
    std::sort(gap.ill_conditioned.begin(), gap.ill_conditioned.end());

    auto& list = differences[key];
    gap.pairs = list.size();
    if (list.empty()) continue;
    std::sort(list.begin(), list.end());
    std::size_t half = list.size() / 2;
    gap.median_ps = list.size() % 2 ? std::get<0>(list[half]) : (std::get<0>(list[half - 1]) + std::get<0>(list[half])) / 2;
    std::tie(gap.least_ps, gap.least_1, gap.least_2) = list.front();
    std::tie(gap.greatest_ps, gap.greatest_1, gap.greatest_2) = list.back();
  }
  return gaps;
}

GuardCount unseen_guard(const UnseenFile& file) {
  GuardCount count;
  std::string name = file.path.empty() ? file.cell + "/" + file.criterion + " unseen results" : file.path;
  for (const auto& row : file.rows) {
    std::string point = row.group + " " + row.table +
                        (row.set_by.empty() ? row.when.empty() ? "" : " when \"" + row.when + "\"" : " unconditioned") +
                        " " + entry_of(row.index_1, row.index_2);
    if (file.criterion != "pushout") {
      if (!row.guard.empty())
        throw InputError(name + ": guard " + row.guard + " at " + point + ", but only push-out points have one");
      continue;
    }
    if (!is_constraint_table(row.table) || !row.set_by.empty()) continue;
    ++count.points;
    if (row.guard.empty()) continue;
    ++count.guarded;
    if (row.guard != "moved") continue;
    if (!row.direct || !row.found)
      throw InputError(name + ": guard moved at " + point + ", but no direct or found value (" + row.status + ")");
    count.moved.push_back(row);
  }
  return count;
}

std::vector<std::string> table_verdicts(const std::vector<TableAccuracy>& tables) {
  auto in_set = [](const TableAccuracy& table) { return !table.when.empty() || !table.set_by.empty(); };
  auto member = [](const TableAccuracy& table) {
    return table.set_by.empty() ? "when \"" + table.when + "\"" : std::string("unconditioned");
  };
  std::vector<std::string> verdicts;
  for (const auto& table : tables) {
    std::string reason;
    for (const auto& miss : table.misses()) reason += (reason.empty() ? "" : "; ") + miss;
    if (!reason.empty()) {
      verdicts.push_back("left out: " + reason);
      continue;
    }

    // The side states of a table and their unconditioned table are written or left out together
    std::string others;
    if (in_set(table)) {
      for (const auto& other : tables) {
        if (&other == &table || !in_set(other) || other.group != table.group || other.table != table.table) continue;
        if (!other.misses().empty()) others += (others.empty() ? "" : ", ") + member(other) + " misses";
      }
    }
    verdicts.push_back(others.empty() ? "pass" : "left out with its set: " + others);
  }
  return verdicts;
}

SideStateSpread side_state_spread(const std::vector<LedgerRow>& rows, const std::string& group,
                                  const std::string& table, const std::vector<std::string>& whens) {
  std::string name = group + " " + table;
  if (whens.size() < 2) throw InputError(name + ": fewer than two side states");
  using Point = std::pair<double, double>;
  std::vector<std::map<Point, const LedgerRow*>> by_state(whens.size());
  std::map<Point, const LedgerRow*> unconditioned;
  for (const auto& row : rows) {
    if (row.group != group || row.table != table) continue;
    std::string at = entry_of(row.index_1, row.index_2);
    if (!row.when.empty() && row.derived())
      throw InputError(name + ": " + at + " gives both when and set_by, so it is neither measured nor derived");
    std::map<Point, const LedgerRow*>* points = &unconditioned;
    if (!row.derived()) {
      auto state = std::find(whens.begin(), whens.end(), row.when);
      if (state == whens.end())
        throw InputError(name + ": " + at + " has side state \"" + row.when + "\", which the cell does not list");
      points = &by_state[static_cast<std::size_t>(state - whens.begin())];
    }
    if (!points->emplace(Point(row.index_1, row.index_2), &row).second)
      throw InputError(name + ": " + at + (row.derived() ? " unconditioned" : " when \"" + row.when + "\"") +
                       " is given twice");
  }
  for (std::size_t i = 0; i < whens.size(); ++i)
    if (by_state[i].empty()) throw InputError(name + ": side state \"" + whens[i] + "\" has no rows");
  if (unconditioned.empty()) throw InputError(name + ": no unconditioned rows (set_by)");
  auto same_points = [](const auto& a, const auto& b) {
    if (a.size() != b.size()) return false;
    for (const auto& item : a)
      if (!b.count(item.first)) return false;
    return true;
  };
  for (std::size_t i = 0; i < whens.size(); ++i)
    if (!same_points(by_state[i], unconditioned))
      throw InputError(name + ": side state \"" + whens[i] + "\" and the unconditioned table are not on one grid");

  SideStateSpread spread;
  spread.group = group;
  spread.table = table;
  spread.whens = whens;
  spread.set_by.assign(whens.size(), 0);
  spread.unconditioned = unconditioned.size();

  // Who sets each unconditioned entry, as the ledger derives it
  for (const auto& [point, derived] : unconditioned) {
    std::size_t setter = 0;
    for (std::size_t i = 0; i < whens.size(); ++i) {
      const LedgerRow* row = by_state[i].at(point);
      if (!row->has_value) {
        setter = i;
        break;
      }
      const LedgerRow* best = by_state[setter].at(point);
      if (i == 0 || row->value > best->value) setter = i;
    }
    const LedgerRow* expected = by_state[setter].at(point);
    std::string at = entry_of(point.first, point.second);
    if (derived->set_by != whens[setter])
      throw InputError(name + ": unconditioned " + at + " names set_by \"" + derived->set_by + "\", but the side state " +
                       (expected->has_value ? "with the larger value" : "without a value") + " is \"" +
                       whens[setter] + "\"");
    if (derived->has_value != expected->has_value || (derived->has_value && derived->value != expected->value))
      throw InputError(name + ": unconditioned " + at + " is not the value of \"" + whens[setter] + "\"");
    if (derived->has_value) ++spread.set_by[setter];
  }

  // The first state minus each later one
  for (std::size_t k = 1; k < whens.size(); ++k) {
    SideStateDifference difference;
    difference.other = whens[k];
    std::vector<std::tuple<double, double, double>> list;
    for (const auto& [point, first] : by_state[0]) {
      const LedgerRow* other = by_state[k].at(point);
      if (!first->has_value || !other->has_value) {
        ++difference.without_value;
        continue;
      }
      list.emplace_back(first->value - other->value, point.first, point.second);
    }
    difference.points = list.size();
    if (!list.empty()) {
      std::sort(list.begin(), list.end());
      std::size_t half = list.size() / 2;
      difference.median_ps =
          list.size() % 2 ? std::get<0>(list[half]) : (std::get<0>(list[half - 1]) + std::get<0>(list[half])) / 2;
      std::tie(difference.least_ps, difference.least_1, difference.least_2) = list.front();
      std::tie(difference.greatest_ps, difference.greatest_1, difference.greatest_2) = list.back();
    }
    spread.differences.push_back(difference);
  }
  return spread;
}

}  // namespace pl
