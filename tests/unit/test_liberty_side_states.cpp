#include <gtest/gtest.h>

#include <algorithm>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "cell/cell_config.h"
#include "check/accuracy.h"
#include "common/error.h"
#include "ledger/ledger.h"
#include "liberty/merge.h"
#include "liberty/writer.h"
#include "liberty_support.h"
#include "test_support.h"

namespace pl {
namespace {

const std::string scan_flop_path = std::string(PROJECT_ROOT) + "/cells/SDFHx1_ASAP7_75t_R.toml";
const std::string scan_flop_name = "SDFHx1_ASAP7_75t_R";
const std::string generator = "pushout liberty 0.1, ledger/pushout/SDFHx1_ASAP7_75t_R.csv";
const CellSize scan_flop_size{1.35, 0.27};
const std::string scan_in_high = "!SE & SI";
const std::string scan_in_low = "!SE & !SI";
const std::vector<double> slews = {5, 20};
const std::vector<double> loads = {0.72, 1.44};
const std::vector<std::vector<double>> setup_values = {{11.5, 12.25}, {13, 14.125}};

CellConfig scan_flop() { return read_cell_config(scan_flop_path); }

const ArcConfig& arc_of(const CellConfig& cell, const std::string& timing_type) {
  for (const ArcConfig& arc : cell.arcs)
    if (arc.timing_type == timing_type) return arc;
  throw std::logic_error("no arc " + timing_type);
}

LedgerRow capacitance_row(const std::string& pin, const std::string& table, double value) {
  LedgerRow row;
  row.group = "pins";
  row.pin = pin;
  row.table = table;
  row.has_value = true;
  row.value = value;
  row.status = "ok";
  return row;
}

// One table of the arc in every side state and the unconditioned rows derived from them. State k
// lies 1 ps above `values` in the columns j with j % states == k, so each state is the larger one
// somewhere and the unconditioned table is `values` + 1 everywhere.
void add_side_table(std::vector<LedgerRow>& rows, const ArcConfig& arc, const std::string& table,
                    const std::vector<double>& index_2,
                    const std::vector<std::vector<double>>& values) {
  std::string group = arc.kind == "delay"
                          ? "delay." + arc.related_pin + "." + arc.pin
                          : arc.timing_type + "." + arc.pin +
                                (table == "rise_constraint" ? ".rise" : ".fall");
  std::vector<LedgerRow> measured;
  std::vector<std::string> whens;
  for (std::size_t k = 0; k < arc.sides.size(); ++k) {
    whens.push_back(arc.sides[k].when);
    for (std::size_t i = 0; i < slews.size(); ++i)
      for (std::size_t j = 0; j < index_2.size(); ++j) {
        LedgerRow row;
        row.group = group;
        row.pin = arc.pin;
        row.related_pin = arc.related_pin;
        row.timing_type = arc.timing_type;
        row.table = table;
        row.index_1 = slews[i];
        row.index_2 = index_2[j];
        row.has_value = true;
        row.value = values[i][j] + (j % arc.sides.size() == k ? 1 : 0);
        row.runs = 1;
        row.status = "ok";
        row.when = arc.sides[k].when;
        measured.push_back(row);
      }
  }
  std::vector<LedgerRow> derived = unconditioned_rows(measured, group, table, whens);
  rows.insert(rows.end(), measured.begin(), measured.end());
  rows.insert(rows.end(), derived.begin(), derived.end());
}

std::vector<LedgerRow> scan_flop_rows() {
  CellConfig cell = scan_flop();
  std::vector<LedgerRow> rows;
  for (const char* pin : {"CLK", "D", "SE", "SI"}) {
    rows.push_back(capacitance_row(pin, "capacitance", 0.5));
    rows.push_back(capacitance_row(pin, "rise_capacitance", 0.49));
    rows.push_back(capacitance_row(pin, "fall_capacitance", 0.5));
  }
  for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
    add_side_table(rows, arc_of(cell, "rising_edge"), table, loads, {{50, 55}, {56, 61}});
  for (const char* table : {"rise_constraint", "fall_constraint"}) {
    add_side_table(rows, arc_of(cell, "setup_rising"), table, slews, setup_values);
    add_side_table(rows, arc_of(cell, "hold_rising"), table, slews, {{-3.5, -4.25}, {-2, -1.125}});
  }
  return rows;
}

std::string write_scan_flop(const std::vector<LedgerRow>& rows, std::vector<std::string>* left_out,
                            const std::map<std::string, std::string>& misses = {}) {
  return write_cell_library(small_header(), scan_flop(), scan_flop_size, rows, "pushout", generator,
                            left_out, misses);
}

// Timing groups of a pin in the order written, each from "timing () {" to its closing brace
std::vector<std::string> timing_groups(const std::string& text, const std::string& pin) {
  std::size_t start = text.find("    pin (" + pin + ") {\n");
  std::size_t end = text.find("\n    }\n", start);
  std::vector<std::string> groups;
  for (std::size_t at = text.find("      timing () {\n", start); at < end;
       at = text.find("      timing () {\n", at + 1))
    groups.push_back(text.substr(at, text.find("\n      }\n", at) - at));
  return groups;
}

std::vector<LedgerRow*> rows_of(std::vector<LedgerRow>& rows, const std::string& timing_type,
                                const std::string& table, const std::string& when, bool derived) {
  std::vector<LedgerRow*> found;
  for (LedgerRow& row : rows)
    if (row.timing_type == timing_type && row.table == table && row.when == when &&
        row.derived() == derived)
      found.push_back(&row);
  return found;
}

LedgerRow& row_at(std::vector<LedgerRow>& rows, const std::string& timing_type,
                  const std::string& table, const std::string& when, bool derived, double index_1,
                  double index_2) {
  for (LedgerRow* row : rows_of(rows, timing_type, table, when, derived))
    if (row->index_1 == index_1 && row->index_2 == index_2) return *row;
  throw std::logic_error("no such row");
}

std::vector<LedgerRow> without(std::vector<LedgerRow> rows, const std::string& table,
                               const std::string& when, bool derived) {
  rows.erase(std::remove_if(rows.begin(), rows.end(),
                            [&](const LedgerRow& row) {
                              return row.timing_type == "setup_rising" && row.table == table &&
                                     row.when == when && row.derived() == derived;
                            }),
             rows.end());
  return rows;
}

std::string setup_rise(const std::string& when = "") {
  return table_label("D", "setup_rising", "rise_constraint", when);
}

// The three setup groups of D hold fall_constraint only, and the three hold groups both tables
void expect_setup_rise_left_out(const std::string& text) {
  std::vector<std::string> groups = timing_groups(text, "D");
  ASSERT_EQ(groups.size(), 6u) << text;
  for (std::size_t k = 0; k < 3; ++k) {
    EXPECT_TRUE(has(groups[k], "timing_type : setup_rising;")) << groups[k];
    EXPECT_FALSE(has(groups[k], "rise_constraint")) << groups[k];
    EXPECT_TRUE(has(groups[k], "fall_constraint (constraint_template_2x2)")) << groups[k];
  }
  for (std::size_t k = 3; k < 6; ++k) {
    EXPECT_TRUE(has(groups[k], "rise_constraint (constraint_template_2x2)")) << groups[k];
    EXPECT_TRUE(has(groups[k], "fall_constraint (constraint_template_2x2)")) << groups[k];
  }
}

// Writer

TEST(LibertySideStates, WritesConditionalGroupsThenTheUnconditionedOne) {
  CellConfig cell = scan_flop();
  std::vector<std::string> left_out;
  std::string text = write_scan_flop(scan_flop_rows(), &left_out);
  EXPECT_TRUE(left_out.empty());

  EXPECT_TRUE(has(text, "    ff (IQN,IQNN) {\n      clocked_on : \"CLK\";\n"
                        "      next_state : \"!((SE & SI) | (!SE & D))\";\n    }\n"))
      << text;
  for (const char* pin : {"SE", "SI"})
    EXPECT_TRUE(has(text, std::string("    pin (") + pin +
                              ") {\n      direction : input;\n"
                              "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
                              "      capacitance : 0.5;\n      rise_capacitance : 0.49;\n"
                              "      fall_capacitance : 0.5;\n    }\n"))
        << pin;

  // when and sdf_cond as the description gives them, states first, the unconditioned group last
  std::vector<std::string> groups = timing_groups(text, "D");
  ASSERT_EQ(groups.size(), 6u) << text;
  for (std::size_t type = 0; type < 2; ++type) {
    const ArcConfig& arc = cell.arcs[1 + type];
    for (std::size_t k = 0; k < 2; ++k) {
      const std::string& group = groups[3 * type + k];
      EXPECT_TRUE(has(group, "        related_pin : \"CLK\";\n        timing_type : " +
                                 arc.timing_type + ";\n        when : \"" + arc.sides[k].when +
                                 "\";\n        sdf_cond : \"" + arc.sides[k].sdf_cond +
                                 "\";\n        rise_constraint (constraint_template_2x2) {\n"))
          << group;
      EXPECT_TRUE(has(group, "fall_constraint (constraint_template_2x2) {")) << group;
    }
    const std::string& unconditioned = groups[3 * type + 2];
    EXPECT_TRUE(has(unconditioned, "        related_pin : \"CLK\";\n        timing_type : " +
                                       arc.timing_type + ";\n        rise_constraint ("))
        << unconditioned;
    EXPECT_FALSE(has(unconditioned, "when")) << unconditioned;
    EXPECT_FALSE(has(unconditioned, "sdf_cond")) << unconditioned;
  }
  EXPECT_TRUE(has(groups[0], "        when : \"!SE & SI\";\n"
                             "        sdf_cond : \"SE == 1'b0 && SI == 1'b1\";\n"));
  EXPECT_TRUE(has(groups[1], "        when : \"!SE & !SI\";\n"
                             "        sdf_cond : \"SE == 1'b0 && SI == 1'b0\";\n"));

  // Each state is the larger one in one column; the unconditioned table takes the larger value
  EXPECT_TRUE(has(groups[0], "\"12.5, 12.25\", \\\n            \"14, 14.125\"")) << groups[0];
  EXPECT_TRUE(has(groups[1], "\"11.5, 13.25\", \\\n            \"13, 15.125\"")) << groups[1];
  EXPECT_TRUE(has(groups[2], "\"12.5, 13.25\", \\\n            \"14, 15.125\"")) << groups[2];

  // The delay arc has its unconditioned group only
  std::vector<std::string> delays = timing_groups(text, "QN");
  ASSERT_EQ(delays.size(), 1u) << text;
  EXPECT_FALSE(has(delays[0], "when")) << delays[0];
  EXPECT_FALSE(has(delays[0], "sdf_cond")) << delays[0];
  EXPECT_TRUE(has(delays[0], "        cell_rise (delay_template_2x2) {\n"
                             "          index_1 (\"5, 20\");\n"
                             "          index_2 (\"0.72, 1.44\");\n"
                             "          values ( \\\n"
                             "            \"51, 56\", \\\n"
                             "            \"57, 62\" \\\n"))
      << delays[0];
  EXPECT_EQ(occurrences(text, "timing () {"), 7u);
  EXPECT_EQ(occurrences(text, "{"), occurrences(text, "}"));
}

TEST(LibertySideStates, SameOutputForAnyRowOrder) {
  std::vector<LedgerRow> rows = scan_flop_rows();
  std::string forward = write_scan_flop(rows, nullptr);
  std::reverse(rows.begin(), rows.end());
  EXPECT_EQ(write_scan_flop(rows, nullptr), forward);
}

TEST(LibertySideStates, SetLeftOutWhenEitherStateMisses) {
  // First state, then second; the omitted line names the set and the state that missed
  for (const std::string& when : {scan_in_high, scan_in_low}) {
    SCOPED_TRACE(when);
    std::vector<std::string> left_out;
    std::string text = write_scan_flop(
        scan_flop_rows(), &left_out,
        {{setup_rise(when), "unseen points 3.10 ps over 2.00 ps at 13.333:106.67"}});
    expect_setup_rise_left_out(text);
    ASSERT_EQ(left_out.size(), 1u);
    EXPECT_EQ(omitted_line(scan_flop_name, left_out[0]),
              "SDFHx1_ASAP7_75t_R/setup_rising/D/rise\twhen \"" + when +
                  "\": unseen points 3.10 ps over 2.00 ps at 13.333:106.67");
  }
}

TEST(LibertySideStates, SetLeftOutWhenOnlyTheUnconditionedTableMisses) {
  std::vector<std::string> left_out;
  std::string text = write_scan_flop(scan_flop_rows(), &left_out,
                                     {{setup_rise(), "unseen points 2.05 ps over 2.00 ps at 5:5"}});
  expect_setup_rise_left_out(text);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0],
            "D/setup_rising/rise_constraint: unconditioned: unseen points 2.05 ps over 2.00 ps at 5:5");
}

TEST(LibertySideStates, ReasonNamesEveryStateThatMissed) {
  // Given in either order, the reasons follow the description
  std::map<std::string, std::string> misses = {
      {setup_rise(scan_in_low), "linear reference 2.50 ps over 2 ps at 20:5"},
      {setup_rise(scan_in_high), "unseen points 3.10 ps over 2.00 ps at 13.333:106.67"}};
  std::vector<std::string> left_out;
  write_scan_flop(scan_flop_rows(), &left_out, misses);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0],
            "D/setup_rising/rise_constraint: when \"!SE & SI\": unseen points 3.10 ps over 2.00 ps at "
            "13.333:106.67; when \"!SE & !SI\": linear reference 2.50 ps over 2 ps at 20:5");
}

TEST(LibertySideStates, SetLeftOutForAnEntryWithoutValue) {
  for (const std::string& when : {scan_in_high, scan_in_low}) {
    SCOPED_TRACE(when);
    std::vector<LedgerRow> rows = scan_flop_rows();
    LedgerRow& failed = row_at(rows, "setup_rising", "rise_constraint", when, false, 20, 5);
    failed.has_value = false;
    failed.status = "error: no output transition";
    LedgerRow& derived = row_at(rows, "setup_rising", "rise_constraint", "", true, 20, 5);
    derived.has_value = false;
    derived.set_by = when;
    derived.status = "error: no value with \"" + when + "\"";

    std::vector<std::string> left_out;
    std::string text = write_scan_flop(rows, &left_out);
    expect_setup_rise_left_out(text);
    ASSERT_EQ(left_out.size(), 1u);
    EXPECT_EQ(left_out[0], "D/setup_rising/rise_constraint: when \"" + when +
                               "\": 1 entry without value (error: no output transition); "
                               "unconditioned: 1 entry without value (error: no value with \"" +
                               when + "\")");
  }
}

TEST(LibertySideStates, GroupsLeftWithoutTablesAreNotWritten) {
  std::vector<std::string> left_out;
  std::string text = write_scan_flop(
      scan_flop_rows(), &left_out,
      {{table_label("D", "hold_rising", "rise_constraint", scan_in_low), "unseen points 2.2 ps over 2 ps"},
       {table_label("D", "hold_rising", "fall_constraint"), "unseen points 2.3 ps over 2 ps"}});
  EXPECT_EQ(left_out.size(), 2u);
  EXPECT_FALSE(has(text, "timing_type : hold_rising;")) << text;
  EXPECT_EQ(timing_groups(text, "D").size(), 3u) << text;
}

TEST(LibertySideStates, DelaySetLeftOutWhenEitherStateMisses) {
  for (const std::string& when : {std::string("!SE & SI"), std::string("!D & SE")}) {
    SCOPED_TRACE(when);
    std::vector<std::string> left_out;
    std::string text = write_scan_flop(
        scan_flop_rows(), &left_out,
        {{table_label("QN", "rising_edge", "cell_fall", when), "unseen points 2.4 ps over 2 ps"}});
    ASSERT_EQ(left_out.size(), 1u);
    EXPECT_EQ(omitted_line(scan_flop_name, left_out[0]),
              "SDFHx1_ASAP7_75t_R/rising_edge/QN/cell_fall\twhen \"" + when +
                  "\": unseen points 2.4 ps over 2 ps");
    std::vector<std::string> delays = timing_groups(text, "QN");
    ASSERT_EQ(delays.size(), 1u);
    EXPECT_FALSE(has(delays[0], "cell_fall (")) << delays[0];
    EXPECT_TRUE(has(delays[0], "cell_rise (")) << delays[0];
  }
}

TEST(LibertySideStates, MissThatNamesNoTableFails) {
  // A state the arc does not list, a state on an arc without states, and a plain label
  std::vector<LedgerRow> rows = scan_flop_rows();
  for (const std::string& label :
       {setup_rise("SE & SI"), setup_rise("!SE&SI"), table_label("D", "setup_rising", "cell_rise"),
        table_label("SE", "setup_rising", "rise_constraint")}) {
    std::string message =
        input_error_of([&] { write_scan_flop(rows, nullptr, {{label, "unseen points 9 ps"}}); });
    EXPECT_TRUE(has(message, "accuracy miss of " + label + " names no table")) << message;
  }
  EXPECT_NO_THROW(write_scan_flop(rows, nullptr, {{setup_rise(scan_in_high), "unseen points 9 ps"}}));
}

// Ledgers that do not hold both the states and the unconditioned table

TEST(LibertySideStates, StatesWithoutUnconditionedRowsFail) {
  std::vector<LedgerRow> rows = without(scan_flop_rows(), "rise_constraint", "", true);
  std::string message = input_error_of([&] { write_scan_flop(rows, nullptr); });
  EXPECT_TRUE(has(message, "ledger of SDFHx1_ASAP7_75t_R (pushout): D/setup_rising/rise_constraint: "
                           "rows of side states but no unconditioned rows derived from them"))
      << message;
}

TEST(LibertySideStates, UnconditionedRowsWithoutStatesFail) {
  std::vector<LedgerRow> rows = without(scan_flop_rows(), "rise_constraint", scan_in_high, false);
  rows = without(rows, "rise_constraint", scan_in_low, false);
  std::string message = input_error_of([&] { write_scan_flop(rows, nullptr); });
  EXPECT_TRUE(has(message, "D/setup_rising/rise_constraint: unconditioned rows (set_by) but no rows "
                           "of the side states"))
      << message;

  // One state gone, in either order
  for (const std::string& when : {scan_in_high, scan_in_low}) {
    rows = without(scan_flop_rows(), "rise_constraint", when, false);
    message = input_error_of([&] { write_scan_flop(rows, nullptr); });
    EXPECT_TRUE(has(message, "D/setup_rising/rise_constraint: no rows with when \"" + when + "\""))
        << message;
  }
}

TEST(LibertySideStates, WholeSetWithoutRowsIsLeftOut) {
  std::vector<LedgerRow> rows = without(scan_flop_rows(), "rise_constraint", "", true);
  rows = without(rows, "rise_constraint", scan_in_high, false);
  rows = without(rows, "rise_constraint", scan_in_low, false);
  std::vector<std::string> left_out;
  std::string text = write_scan_flop(rows, &left_out);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0], "D/setup_rising/rise_constraint: no ledger rows");
  expect_setup_rise_left_out(text);
}

TEST(LibertySideStates, UnconditionedValueThatIsNotTheLargerFails) {
  // Column 5 is set by the first state and column 20 by the second; each entry takes the other
  // state's smaller value in turn
  for (double column : {5.0, 20.0}) {
    SCOPED_TRACE(column);
    std::vector<LedgerRow> rows = scan_flop_rows();
    std::string smaller = column == 5 ? scan_in_low : scan_in_high;
    LedgerRow& entry = row_at(rows, "setup_rising", "rise_constraint", "", true, 5, column);
    entry.value = row_at(rows, "setup_rising", "rise_constraint", smaller, false, 5, column).value;
    entry.set_by = smaller;
    std::string message = input_error_of([&] { write_scan_flop(rows, nullptr); });
    EXPECT_TRUE(has(message, "unconditioned entry at index_1 5, index_2 " +
                                 std::string(column == 5 ? "5" : "20") + " gives")) << message;
    EXPECT_TRUE(has(message, "but the larger side state is")) << message;
  }

  // A ten-thousandth of a picosecond above the larger value
  std::vector<LedgerRow> rows = scan_flop_rows();
  row_at(rows, "setup_rising", "rise_constraint", "", true, 20, 20).value += 1e-4;
  EXPECT_THROW(write_scan_flop(rows, nullptr), InputError);

  // The larger value, but set_by names the smaller state
  rows = scan_flop_rows();
  row_at(rows, "setup_rising", "rise_constraint", "", true, 5, 5).set_by = scan_in_low;
  EXPECT_THROW(write_scan_flop(rows, nullptr), InputError);

  // A value where a state has none
  rows = scan_flop_rows();
  row_at(rows, "setup_rising", "rise_constraint", scan_in_low, false, 5, 5).has_value = false;
  std::string message = input_error_of([&] { write_scan_flop(rows, nullptr); });
  EXPECT_TRUE(has(message, "has a value, but side state \"!SE & !SI\" has none")) << message;

  // No value, but set_by names the state that has one, in either order
  for (const std::string& when : {scan_in_high, scan_in_low}) {
    std::string other = when == scan_in_high ? scan_in_low : scan_in_high;
    rows = scan_flop_rows();
    row_at(rows, "setup_rising", "rise_constraint", other, false, 5, 5).has_value = false;
    LedgerRow& entry = row_at(rows, "setup_rising", "rise_constraint", "", true, 5, 5);
    entry.has_value = false;
    entry.set_by = when;
    message = input_error_of([&] { write_scan_flop(rows, nullptr); });
    EXPECT_TRUE(has(message, "has no value but names \"" + when + "\", which has one")) << message;

    entry.set_by = other;
    EXPECT_NO_THROW(write_scan_flop(rows, nullptr));
  }
}

TEST(LibertySideStates, StatesOnAnotherGridFail) {
  std::vector<LedgerRow> rows = scan_flop_rows();
  for (LedgerRow* row : rows_of(rows, "setup_rising", "rise_constraint", scan_in_low, false))
    if (row->index_2 == 20) row->index_2 = 40;
  std::string message = input_error_of([&] { write_scan_flop(rows, nullptr); });
  EXPECT_TRUE(has(message, "with when \"!SE & !SI\" has no unconditioned entry")) << message;
}

TEST(LibertySideStates, RowsThatFitNoStateFail) {
  auto refused = [](std::vector<LedgerRow> rows, const std::string& part) {
    std::string message = input_error_of([&] { write_scan_flop(rows, nullptr); });
    EXPECT_TRUE(has(message, part)) << message;
  };

  std::vector<LedgerRow> rows = scan_flop_rows();
  rows_of(rows, "setup_rising", "fall_constraint", scan_in_high, false)[0]->when = "SE & SI";
  refused(rows, "names side state \"SE & SI\", which the arc does not list");

  rows = scan_flop_rows();
  rows_of(rows, "hold_rising", "fall_constraint", "", true)[0]->set_by = "D & SE";
  refused(rows, "names side state \"D & SE\", which the arc does not list");

  rows = scan_flop_rows();
  rows_of(rows, "hold_rising", "fall_constraint", "", true)[0]->set_by.clear();
  refused(rows, "gives neither when nor set_by");

  rows = scan_flop_rows();
  rows_of(rows, "hold_rising", "fall_constraint", "", true)[0]->when = scan_in_high;
  refused(rows, "gives both when and set_by");

  rows = scan_flop_rows();
  rows.push_back(capacitance_row("SE", "capacitance", 0.5));
  rows.back().when = scan_in_high;
  refused(rows, "a capacitance row has no side state");
}

TEST(LibertySideStates, SideStateRowOnArcWithoutStatesFails) {
  // The scan flop's description with the states of its setup arc removed
  CellConfig cell = scan_flop();
  for (ArcConfig& arc : cell.arcs)
    if (arc.timing_type == "setup_rising") arc.sides.clear();
  std::string message = input_error_of([&] {
    write_cell_library(small_header(), cell, scan_flop_size, scan_flop_rows(), "pushout", generator,
                       nullptr);
  });
  EXPECT_TRUE(has(message, "names a side state, but the arc lists none")) << message;
}

TEST(LibertySideStates, GarbledSideStateInDescriptionFails) {
  std::vector<LedgerRow> rows = scan_flop_rows();
  auto refused = [&](const CellConfig& cell, const std::string& part) {
    std::string message = input_error_of([&] {
      write_cell_library(small_header(), cell, scan_flop_size, rows, "pushout", generator, nullptr);
    });
    EXPECT_TRUE(has(message, part)) << message;
  };
  CellConfig cell = scan_flop();
  cell.arcs[1].sides[0].sdf_cond.clear();
  refused(cell, "without when or sdf_cond");
  cell = scan_flop();
  cell.arcs[1].sides[1].sdf_cond = "SE == 1'b0 && SI == \"0\"";
  refused(cell, "contains a quote");
  cell = scan_flop();
  cell.arcs[1].sides[1] = cell.arcs[1].sides[0];
  refused(cell, "appears twice");
}

TEST(LibertySideStates, AccuracyMissesKeepEveryState) {
  // Two states and the unconditioned table of one set each keep their own reason
  std::vector<TableAccuracy> tables(3);
  for (std::size_t k = 0; k < 3; ++k) {
    tables[k].pin = "D";
    tables[k].timing_type = "setup_rising";
    tables[k].table = "rise_constraint";
    tables[k].unseen.reason = "reason " + std::to_string(k);
  }
  tables[0].when = scan_in_low;
  tables[1].when = scan_in_high;
  tables[2].set_by = scan_in_high;
  auto misses = accuracy_misses(tables);
  ASSERT_EQ(misses.size(), 3u);
  EXPECT_EQ(misses.at("D/setup_rising/rise_constraint when \"!SE & !SI\""), "reason 0");
  EXPECT_EQ(misses.at("D/setup_rising/rise_constraint when \"!SE & SI\""), "reason 1");
  EXPECT_EQ(misses.at("D/setup_rising/rise_constraint"), "reason 2");

  std::vector<std::string> left_out;
  write_scan_flop(scan_flop_rows(), &left_out, misses);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0], "D/setup_rising/rise_constraint: when \"!SE & SI\": reason 1; "
                         "when \"!SE & !SI\": reason 0; unconditioned: reason 2");
}

// Tools

class LibertySideStateTools : public FolderTest {};

TEST_F(LibertySideStateTools, StaReadsConditionalGroupsWrittenAndMerged) {
  std::string scan = file("scan_flop.lib");
  std::string left = file("scan_flop_left_out.lib");
  std::string merged = file("merged.lib");
  std::string text = write_scan_flop(scan_flop_rows(), nullptr);
  save(scan, text);
  std::vector<std::string> left_out;
  save(left, write_scan_flop(scan_flop_rows(), &left_out,
                             {{setup_rise(scan_in_low), "unseen points 3.10 ps over 2.00 ps"}}));
  ASSERT_EQ(left_out.size(), 1u);

  // The merge keeps every conditional group as written
  CellConfig other = scan_flop();
  other.name = "SDFHx2_ASAP7_75t_R";
  std::string second = file("scan_flop_x2.lib");
  save(second, write_cell_library(small_header(), other, scan_flop_size, scan_flop_rows(), "pushout",
                                  generator, nullptr));
  std::string joined = merge_libraries({scan, second}, "pushout_ledger_pushout", "pushout merge 0.1");
  save(merged, joined);
  EXPECT_EQ(occurrences(joined, "        when : \"!SE & SI\";\n"
                                "        sdf_cond : \"SE == 1'b0 && SI == 1'b1\";\n"),
            4u);
  EXPECT_EQ(occurrences(joined, "when : "), 2 * occurrences(text, "when : "));
  std::size_t cell = text.find("  cell (SDFHx1_ASAP7_75t_R) {");
  EXPECT_TRUE(has(joined, text.substr(cell, text.rfind("}\n") - cell))) << joined;

  expect_sta_reads(scan, 1);
  expect_sta_reads(left, 1);
  expect_sta_reads(merged, 2);
}

TEST_F(LibertySideStateTools, YosysReadsTheScanFlop) {
  std::string path = file("scan_flop.lib");
  save(path, write_scan_flop(scan_flop_rows(), nullptr));
  int status = 0;
  std::string output =
      run("yosys -p 'read_liberty -lib " + path + "; read_liberty " + path + "'", status);
  EXPECT_EQ(status, 0) << output;
  EXPECT_FALSE(has(output, "ERROR")) << output;
  EXPECT_FALSE(has(output, "Warning")) << output;
  EXPECT_EQ(occurrences(output, "Imported 1 cell types"), 2u) << output;
}

}  // namespace
}  // namespace pl
