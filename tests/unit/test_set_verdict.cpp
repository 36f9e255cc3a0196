#include <gtest/gtest.h>

#include <map>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "cell/cell_config.h"
#include "check/accuracy.h"
#include "grid/unseen.h"
#include "ledger/ledger.h"
#include "liberty/writer.h"
#include "liberty_support.h"

namespace pl {
namespace {

const std::string kCellPath = std::string(PROJECT_ROOT) + "/cells/SDFHx1_ASAP7_75t_R.toml";
const std::vector<double> kAxis = {5, 10, 20};
const std::string kHash = std::string(64, 'b');

double plane(double x1, double x2) { return 30 + 0.5 * x1 + 0.25 * x2; }

std::string group_of(const ArcConfig& arc, const std::string& table) {
  if (arc.kind == "delay") return "delay." + arc.related_pin + "." + arc.pin;
  return arc.timing_type + "." + arc.pin + (table == "rise_constraint" ? ".rise" : ".fall");
}

std::vector<std::string> tables_of(const ArcConfig& arc) {
  if (arc.kind == "delay") return {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  return {"rise_constraint", "fall_constraint"};
}

std::vector<std::string> whens_of(const ArcConfig& arc) {
  std::vector<std::string> whens;
  for (const SideState& side : arc.sides) whens.push_back(side.when);
  return whens;
}

// A set of the writer: one table name of one pin and timing type
using SetKey = std::tuple<std::string, std::string, std::string>;

// How one side state of one set is spoilt
enum class Spoil { None, Reference, NoValue, Unseen };

struct Spoilt {
  std::size_t state;
  Spoil how;
};

// Every side state is a plane, the first 1 ps above the others, with references 0.3 ps above
std::vector<LedgerRow> ledger_of(const CellConfig& cell, const std::map<SetKey, Spoilt>& spoilt) {
  std::vector<LedgerRow> rows;
  for (const char* pin : {"CLK", "D", "SE", "SI"})
    for (const char* name : {"capacitance", "rise_capacitance", "fall_capacitance"}) {
      LedgerRow row;
      row.group = "pins";
      row.pin = pin;
      row.table = name;
      row.has_value = true;
      row.value = 0.5;
      row.status = "ok";
      rows.push_back(row);
    }

  for (const ArcConfig& arc : cell.arcs) {
    for (const std::string& table : tables_of(arc)) {
      std::string group = group_of(arc, table);
      auto found = spoilt.find({arc.pin, arc.timing_type, table});
      std::vector<LedgerRow> measured;
      for (std::size_t k = 0; k < arc.sides.size(); ++k) {
        for (double x1 : kAxis) {
          for (double x2 : kAxis) {
            LedgerRow row;
            row.group = group;
            row.pin = arc.pin;
            row.related_pin = arc.related_pin;
            row.timing_type = arc.timing_type;
            row.table = table;
            row.when = arc.sides[k].when;
            row.index_1 = x1;
            row.index_2 = x2;
            row.has_value = true;
            row.value = plane(x1, x2) + (k == 0 ? 1 : 0);
            row.runs = 10;
            row.status = "ok";
            if (arc.kind == "constraint") {
              row.reference_ps = row.value + 0.3;
              row.reference_status = "ok";
            }
            bool last = x1 == kAxis.back() && x2 == kAxis.back();
            if (found != spoilt.end() && found->second.state == k && last) {
              if (found->second.how == Spoil::Reference) row.reference_ps = row.value + 2.01;
              if (found->second.how == Spoil::NoValue) {
                row.has_value = false;
                row.status = "unconverged: push-out -1.663% at the passing end, outside 5 +- 0.5%";
                row.reference_ps.reset();
                row.reference_status = "";
              }
            }
            measured.push_back(row);
          }
        }
      }
      auto derived = unconditioned_rows(measured, group, table, whens_of(arc));
      rows.insert(rows.end(), measured.begin(), measured.end());
      rows.insert(rows.end(), derived.begin(), derived.end());
    }
  }
  return rows;
}

// Direct runs equal to the interpolation, except 5 ps off at the last point of a state spoilt so;
// the unconditioned points are derived as unseen-join derives them
UnseenFile unseen_of(const CellConfig& cell, const std::vector<LedgerRow>& rows,
                     const std::map<SetKey, Spoilt>& spoilt) {
  UnseenFile file;
  file.cell = cell.name;
  file.criterion = "pushout";
  file.ledger_sha256 = kHash;
  for (const ArcConfig& arc : cell.arcs) {
    for (const std::string& table : tables_of(arc)) {
      std::string group = group_of(arc, table);
      auto found = spoilt.find({arc.pin, arc.timing_type, table});
      std::vector<UnseenResult> states;
      bool complete = true;
      for (std::size_t k = 0; k < arc.sides.size(); ++k) {
        const std::string& when = arc.sides[k].when;
        if (!table_complete(rows, group, table, when)) {
          complete = false;
          continue;
        }
        auto results = plan_unseen(table_from_rows(rows, group, table, "ledger", when),
                                   unseen_points(kAxis, kAxis));
        for (auto& result : results) {
          result.direct = result.interpolated;
          result.status = "ok";
          result.runs = 10;
        }
        if (found != spoilt.end() && found->second.state == k && found->second.how == Spoil::Unseen)
          *results.back().direct += 5;
        states.insert(states.end(), results.begin(), results.end());
      }
      file.rows.insert(file.rows.end(), states.begin(), states.end());
      if (complete && table_complete(rows, group, table, "")) {
        auto derived = unconditioned_unseen(states, rows, group, table, whens_of(arc));
        file.rows.insert(file.rows.end(), derived.begin(), derived.end());
      }
    }
  }
  return file;
}

std::string member_of(const TableAccuracy& table) {
  return table.set_by.empty() ? "when \"" + table.when + "\"" : std::string("unconditioned");
}

// The writer's set decision and table_verdicts, compared set by set
void expect_agreement(const std::map<SetKey, Spoilt>& spoilt, std::size_t expected_left_out) {
  CellConfig cell = read_cell_config(kCellPath);
  auto rows = ledger_of(cell, spoilt);
  auto tables = assess_tables(rows, {kAxis, kAxis, kAxis, kAxis}, unseen_of(cell, rows, spoilt), kHash);
  auto verdicts = table_verdicts(tables);
  ASSERT_EQ(verdicts.size(), tables.size());

  std::vector<std::string> left_out;
  std::string library = write_cell_library(small_header(), cell, CellSize{1.35, 0.27}, rows, "pushout",
                                           "pushout liberty test", &left_out, accuracy_misses(tables));
  std::map<std::string, std::string> omitted;  // by the set's label
  for (const std::string& item : left_out) omitted[item.substr(0, item.find(": "))] = item;

  // Members of each set with their verdicts
  std::map<SetKey, std::vector<std::size_t>> sets;
  for (std::size_t k = 0; k < tables.size(); ++k) {
    ASSERT_TRUE(!tables[k].when.empty() || !tables[k].set_by.empty()) << tables[k].label();
    sets[{tables[k].pin, tables[k].timing_type, tables[k].table}].push_back(k);
  }
  ASSERT_EQ(sets.size(), 8u);

  std::size_t sets_left_out = 0;
  for (const auto& [key, members] : sets) {
    const auto& [pin, timing_type, table] = key;
    std::string label = table_label(pin, timing_type, table);
    EXPECT_EQ(members.size(), 3u) << label;
    std::size_t passing = 0;
    for (std::size_t k : members) passing += verdicts[k] == "pass";
    EXPECT_TRUE(passing == 0 || passing == members.size()) << label << ": verdicts split within the set";

    bool written = passing == members.size();
    auto item = omitted.find(label);
    EXPECT_EQ(item == omitted.end(), written) << label << (item == omitted.end() ? "" : ": " + item->second);
    if (item == omitted.end()) continue;
    ++sets_left_out;

    // The omitted item names exactly the members whose own verdict misses
    for (std::size_t k : members) {
      bool own_miss = verdicts[k].rfind("left out: ", 0) == 0;
      EXPECT_EQ(has(item->second, member_of(tables[k]) + ": "), own_miss)
          << label << " " << member_of(tables[k]) << ": verdict '" << verdicts[k] << "', omitted '"
          << item->second << "'";
    }
  }
  EXPECT_EQ(sets_left_out, expected_left_out);
  EXPECT_FALSE(library.empty());
}

}  // namespace

TEST(SetVerdict, WriterAndVerdictAgreeWhenNothingMisses) { expect_agreement({}, 0); }

TEST(SetVerdict, WriterAndVerdictAgreeSetBySet) {
  // A miss in the larger state also reaches the unconditioned table, one in the smaller does not
  std::map<SetKey, Spoilt> spoilt = {
      {{"D", "setup_rising", "rise_constraint"}, {1, Spoil::Reference}},
      {{"D", "hold_rising", "rise_constraint"}, {0, Spoil::Reference}},
      {{"D", "hold_rising", "fall_constraint"}, {1, Spoil::NoValue}},
      {{"QN", "rising_edge", "cell_fall"}, {1, Spoil::Unseen}},
      {{"QN", "rising_edge", "rise_transition"}, {0, Spoil::Unseen}}};
  expect_agreement(spoilt, spoilt.size());
}

}  // namespace pl
