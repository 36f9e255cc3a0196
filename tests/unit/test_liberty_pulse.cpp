#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <iterator>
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

const std::string cells = std::string(PROJECT_ROOT) + "/cells/";
const std::string cases = std::string(PROJECT_ROOT) + "/tests/cases/liberty/pulse/";
const std::string flop_name = "DFFHQNx1_ASAP7_75t_R";
const std::string latch_name = "DHLx1_ASAP7_75t_SL";
const std::string generator = "pushout liberty 0.1, ledger/pushout/DFFHQNx1_ASAP7_75t_R.csv";
const CellSize cell_size{1.08, 0.27};
const std::vector<double> slews = {5, 20};
const std::vector<double> loads = {0.72, 1.44};
const CellParts pulse_part{true, false};
const CellParts leakage_part{false, true};
const CellParts both_parts{true, true};

using Values = std::vector<std::vector<double>>;  // [side state][slew]

CellConfig description(const std::string& name) { return read_cell_config(cells + name + ".toml"); }

LedgerRow row_of(const std::string& group, const std::string& pin, const std::string& related_pin,
                 const std::string& timing_type, const std::string& table, double index_1,
                 double index_2, double value) {
  LedgerRow row;
  row.group = group;
  row.pin = pin;
  row.related_pin = related_pin;
  row.timing_type = timing_type;
  row.table = table;
  row.index_1 = index_1;
  row.index_2 = index_2;
  row.has_value = true;
  row.value = value;
  row.runs = 1;
  row.status = "ok";
  return row;
}

// Capacitances and a 2x2 table of every arc; the descriptions used here have no arc side states
std::vector<LedgerRow> arc_rows(const CellConfig& cell) {
  std::vector<LedgerRow> rows;
  for (const PinConfig& pin : cell.pins) {
    if (pin.direction != "input") continue;
    for (const char* table : {"capacitance", "rise_capacitance", "fall_capacitance"})
      rows.push_back(row_of("pins", pin.name, "", "", table, 0, 0, 0.5));
  }
  for (const ArcConfig& arc : cell.arcs) {
    if (!arc.sides.empty()) throw std::logic_error("arc_rows takes arcs without side states");
    bool delay = arc.kind == "delay";
    std::vector<std::string> tables = {"rise_constraint", "fall_constraint"};
    if (delay) tables = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    for (const std::string& table : tables) {
      std::string group = delay ? "delay." + arc.related_pin + "." + arc.pin
                                : arc.timing_type + "." + arc.pin +
                                      (table == "rise_constraint" ? ".rise" : ".fall");
      for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < 2; ++j) {
          double index_2 = delay ? loads[j] : slews[j];
          rows.push_back(row_of(group, arc.pin, arc.related_pin, arc.timing_type, table, slews[i],
                                index_2, (delay ? 40 : 10) + 2.0 * i + j));
          if (!delay) rows.back().step_divisor = 1;
        }
    }
  }
  return rows;
}

std::string pulse_table(const std::string& width) {
  return width == "high" ? "rise_constraint" : "fall_constraint";
}

// The measured rows of one pulse table, each side state of the description with its values
std::vector<LedgerRow> measured_pulse(const CellConfig& cell, const std::string& width,
                                      const Values& by_state,
                                      const std::vector<double>& axis = slews) {
  const PulseConfig& pulse = cell.pulses.front();
  std::vector<LedgerRow> rows;
  for (std::size_t k = 0; k < pulse.sides.size(); ++k)
    for (std::size_t i = 0; i < axis.size(); ++i) {
      rows.push_back(row_of(pulse.group(width), pulse.pin, pulse.pin, "min_pulse_width",
                            pulse_table(width), axis[i], 0, by_state[k][i]));
      rows.back().when = pulse.sides[k].when;
      rows.back().step_divisor = 1;
    }
  return rows;
}

// Measured rows with the unconditioned rows derived from them, as the join adds them
void add_pulse(std::vector<LedgerRow>& rows, const CellConfig& cell, const std::string& width,
               std::vector<LedgerRow> measured) {
  std::vector<std::string> whens;
  for (const SideState& side : cell.pulses.front().sides) whens.push_back(side.when);
  std::vector<LedgerRow> derived =
      unconditioned_rows(measured, cell.pulses.front().group(width), pulse_table(width), whens);
  rows.insert(rows.end(), measured.begin(), measured.end());
  rows.insert(rows.end(), derived.begin(), derived.end());
}

// D's values first, then !D's
const Values high_d_larger = {{36, 37.5}, {28, 28.5}};
const Values low_d_larger = {{26, 27.25}, {22, 23}};

std::vector<LedgerRow> flop_rows(const Values& high = high_d_larger,
                                 const Values& low = low_d_larger) {
  CellConfig cell = description(flop_name);
  std::vector<LedgerRow> rows = arc_rows(cell);
  add_pulse(rows, cell, "high", measured_pulse(cell, "high", high));
  add_pulse(rows, cell, "low", measured_pulse(cell, "low", low));
  return rows;
}

std::string write_flop(const std::vector<LedgerRow>& rows, std::vector<std::string>* left_out,
                       const CellParts& parts = pulse_part,
                       const std::map<std::string, std::string>& misses = {},
                       const std::string& criterion = "pushout") {
  return write_cell_library(small_header(), description(flop_name), cell_size, rows, criterion,
                            generator, left_out, misses, parts);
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

std::string list_text(const std::vector<double>& values) {
  std::string text;
  for (double value : values) {
    char number[32];
    std::snprintf(number, sizeof number, "%g", value);
    text += (text.empty() ? "" : ", ") + std::string(number);
  }
  return text;
}

// A one-axis table as the writer prints it inside a timing group
std::string one_axis_table(const std::string& name, const std::string& template_name,
                           const std::string& index_1, const std::string& values) {
  return "        " + name + " (" + template_name + ") {\n          index_1 (\"" + index_1 +
         "\");\n          values ( \\\n            \"" + values + "\" \\\n          );\n        }\n";
}

LedgerRow& pulse_row(std::vector<LedgerRow>& rows, const std::string& table,
                     const std::string& when, bool derived, double index_1) {
  for (LedgerRow& row : rows)
    if (row.timing_type == "min_pulse_width" && row.table == table && row.when == when &&
        row.derived() == derived && row.index_1 == index_1)
      return row;
  throw std::logic_error("no such pulse row");
}

// The kit's DFFHQNx1 leakage states with its values in pW, whose mean the kit gives as 229.737
const std::vector<std::pair<std::string, double>> kit_leakage = {
    {"(CLK * D * !QN)", 192.231},  {"(CLK * D * QN)", 232.822},   {"(CLK * !D * !QN)", 224.47},
    {"(CLK * !D * QN)", 205.309},  {"(!CLK * D * !QN)", 230.672}, {"(!CLK * D * QN)", 260.532},
    {"(!CLK * !D * !QN)", 260.146}, {"(!CLK * !D * QN)", 231.711}};

std::vector<LedgerRow> leakage_rows(
    const std::vector<std::pair<std::string, double>>& states = kit_leakage) {
  std::vector<LedgerRow> rows;
  for (const auto& [when, value] : states) {
    rows.push_back(row_of("leakage", "", "", "", "leakage_power", 0, 0, value));
    rows.back().when = when;
  }
  return rows;
}

std::string leakage_group(const std::string& value, const std::string& when) {
  return "    leakage_power () {\n      value : " + value + ";\n      when : \"" + when +
         "\";\n      related_pg_pin : VDD;\n    }\n";
}

void expect_no_leakage(const std::string& text) {
  EXPECT_FALSE(has(text, "leakage_power (")) << text;
  EXPECT_FALSE(has(text, "cell_leakage_power")) << text;
}

void expect_refused(const std::vector<LedgerRow>& rows, const CellParts& parts,
                    const std::string& part) {
  std::string message = input_error_of([&] { write_flop(rows, nullptr, parts); });
  EXPECT_TRUE(has(message, part)) << message;
}

// Pulse widths

TEST(LibertyPulse, UnconditionedGroupHoldsTheLargerStateAndComesLast) {
  struct Order {
    std::string name;
    Values high, low;
  };
  // D larger, !D larger, and each state larger at one slew; the larger is 36, 37.5 (high) and
  // 26, 27.25 (low) every time
  const std::vector<Order> orders = {
      {"D larger", high_d_larger, low_d_larger},
      {"!D larger", {{28, 28.5}, {36, 37.5}}, {{22, 23}, {26, 27.25}}},
      {"each larger once", {{36, 28.5}, {28, 37.5}}, {{22, 27.25}, {26, 23}}}};
  for (const Order& order : orders) {
    SCOPED_TRACE(order.name);
    std::vector<std::string> left_out;
    std::string text = write_flop(flop_rows(order.high, order.low), &left_out);
    EXPECT_TRUE(left_out.empty());

    std::vector<std::string> groups = timing_groups(text, "CLK");
    ASSERT_EQ(groups.size(), 3u) << text;
    const char* whens[] = {"D", "!D"};
    const char* sdf_conds[] = {"D == 1'b1", "D == 1'b0"};
    for (std::size_t k = 0; k < 2; ++k) {
      EXPECT_TRUE(has(groups[k], std::string("      timing () {\n"
                                             "        related_pin : \"CLK\";\n"
                                             "        timing_type : min_pulse_width;\n"
                                             "        when : \"") +
                                     whens[k] + "\";\n        sdf_cond : \"" + sdf_conds[k] + "\";\n"))
          << groups[k];
      EXPECT_TRUE(has(groups[k], one_axis_table("rise_constraint", "mpw_constraint_template_2", "5, 20",
                                                list_text(order.high[k]))))
          << groups[k];
      EXPECT_TRUE(has(groups[k] + "\n", one_axis_table("fall_constraint", "mpw_constraint_template_2", "5, 20",
                                                list_text(order.low[k]))))
          << groups[k];
    }
    EXPECT_EQ(groups[2] + "\n", "      timing () {\n"
                                "        related_pin : \"CLK\";\n"
                                "        timing_type : min_pulse_width;\n" +
                                    one_axis_table("rise_constraint", "mpw_constraint_template_2",
                                                   "5, 20", "36, 37.5") +
                                    one_axis_table("fall_constraint", "mpw_constraint_template_2",
                                                   "5, 20", "26, 27.25"));

    // The last min_pulse_width group in the library is the unconditioned one
    std::size_t last = text.rfind("timing_type : min_pulse_width;");
    std::size_t start = text.rfind("      timing () {\n", last);
    EXPECT_EQ(text.substr(start, groups[2].size()), groups[2]);

    EXPECT_TRUE(has(text, "  lu_table_template (mpw_constraint_template_2) {\n"
                          "    variable_1 : constrained_pin_transition;\n"
                          "    index_1 (\"5, 20\");\n"
                          "  }\n"))
        << text;
    EXPECT_EQ(occurrences(text, "{"), occurrences(text, "}"));
  }
}


TEST(LibertyPulse, KitAxisTakesTheKitTemplateAndARefinedAxisItsOwn) {
  CellContext context = kit_flop_context();
  const std::vector<double> kit_axis = {5, 10, 20, 40, 80, 160, 320};
  const std::vector<double> refined = {5, 10, 20, 30, 40, 80, 160, 320};
  std::vector<LedgerRow> rows = arc_rows(context.cell);
  add_pulse(rows, context.cell, "high",
            measured_pulse(context.cell, "high",
                           {{36, 36, 37, 38, 41, 81, 161, 321}, {28, 28, 29, 30, 40, 80, 160, 320}},
                           refined));
  add_pulse(rows, context.cell, "low",
            measured_pulse(context.cell, "low",
                           {{26, 26, 28, 40, 80, 160, 320}, {22, 22, 25, 40, 80, 160, 320}},
                           kit_axis));
  std::vector<std::string> left_out;
  std::string text = write_cell_library(context.header, context.cell, context.size, rows, "pushout",
                                        generator, &left_out, {}, pulse_part);
  EXPECT_TRUE(left_out.empty());

  std::vector<std::string> groups = timing_groups(text, "CLK");
  ASSERT_EQ(groups.size(), 3u) << text;
  EXPECT_TRUE(has(groups[2] + "\n",
                  one_axis_table("rise_constraint", "mpw_constraint_template_8",
                                 "5, 10, 20, 30, 40, 80, 160, 320",
                                 "36, 36, 37, 38, 41, 81, 161, 321") +
                      one_axis_table("fall_constraint", "mpw_constraint_template_7x7",
                                     "5, 10, 20, 40, 80, 160, 320", "26, 26, 28, 40, 80, 160, 320")))
      << groups[2];
  EXPECT_TRUE(has(text, "  lu_table_template (mpw_constraint_template_7x7) {\n"
                        "    variable_1 : constrained_pin_transition;\n"
                        "    index_1 (\"5, 10, 20, 40, 80, 160, 320\");\n"
                        "  }\n"))
      << text;
  EXPECT_TRUE(has(text, "  lu_table_template (mpw_constraint_template_8) {\n"
                        "    variable_1 : constrained_pin_transition;\n"
                        "    index_1 (\"5, 10, 20, 30, 40, 80, 160, 320\");\n"
                        "  }\n"))
      << text;
}

TEST(LibertyPulse, LatchStatesItsHighPulseOnly) {
  CellConfig latch = description(latch_name);
  std::vector<LedgerRow> rows = arc_rows(latch);
  add_pulse(rows, latch, "high", measured_pulse(latch, "high", {{20, 23.25}, {23.25, 25.5}}));
  auto write_latch = [&](const std::vector<LedgerRow>& given, std::vector<std::string>* left_out) {
    return write_cell_library(small_header(), latch, cell_size, given, "pushout", generator,
                              left_out, {}, pulse_part);
  };
  std::vector<std::string> left_out;
  std::string text = write_latch(rows, &left_out);
  EXPECT_TRUE(left_out.empty());
  std::vector<std::string> groups = timing_groups(text, "CLK");
  ASSERT_EQ(groups.size(), 3u) << text;
  for (const std::string& group : groups) {
    EXPECT_TRUE(has(group, "rise_constraint (mpw_constraint_template_2)")) << group;
    EXPECT_FALSE(has(group, "fall_constraint")) << group;
  }
  EXPECT_TRUE(has(groups[2] + "\n", one_axis_table("rise_constraint", "mpw_constraint_template_2",
                                                   "5, 20", "23.25, 25.5")))
      << groups[2];

  // A low pulse row belongs to no table of the latch
  std::vector<LedgerRow> low = rows;
  add_pulse(low, latch, "low", measured_pulse(latch, "low", {{20, 21}, {22, 23}}));
  std::string message = input_error_of([&] { write_latch(low, nullptr); });
  EXPECT_TRUE(has(message, "table fall_constraint, when \"D\") belongs to no arc of the cell"))
      << message;
}

TEST(LibertyPulse, SetLeftOutWhenEitherStateHasNoValue) {
  for (const std::string& when : {std::string("D"), std::string("!D")}) {
    SCOPED_TRACE(when);
    CellConfig cell = description(flop_name);
    std::vector<LedgerRow> rows = arc_rows(cell);
    std::vector<LedgerRow> high = measured_pulse(cell, "high", high_d_larger);
    for (LedgerRow& row : high)
      if (row.when == when && row.index_1 == 20) {
        row.has_value = false;
        row.status = "error: no capture at any width down to 1 ps";
      }
    add_pulse(rows, cell, "high", high);
    add_pulse(rows, cell, "low", measured_pulse(cell, "low", low_d_larger));

    std::vector<std::string> left_out;
    std::string text = write_flop(rows, &left_out);
    ASSERT_EQ(left_out.size(), 1u);
    EXPECT_EQ(left_out[0], "CLK/min_pulse_width/rise_constraint: when \"" + when +
                               "\": 1 entry without value (error: no capture at any width down to "
                               "1 ps); unconditioned: 1 entry without value (error: no value with \"" +
                               when + "\")");
    EXPECT_EQ(omitted_line(flop_name, left_out[0]).rfind("DFFHQNx1_ASAP7_75t_R/min_pulse_width/CLK/rise\t", 0),
              0u);

    // The low pulse stays, in all three groups
    std::vector<std::string> groups = timing_groups(text, "CLK");
    ASSERT_EQ(groups.size(), 3u) << text;
    for (const std::string& group : groups) {
      EXPECT_FALSE(has(group, "rise_constraint")) << group;
      EXPECT_TRUE(has(group, "fall_constraint (mpw_constraint_template_2)")) << group;
    }
  }
}

TEST(LibertyPulse, MissOfOneStateLeavesTheSetOut) {
  for (const std::string& when : {std::string("D"), std::string("!D")}) {
    SCOPED_TRACE(when);
    std::vector<std::string> left_out;
    std::string text = write_flop(
        flop_rows(), &left_out, pulse_part,
        {{table_label("CLK", "min_pulse_width", "fall_constraint", when),
          "unseen points 2.40 ps over 2.00 ps at 10:0"}});
    ASSERT_EQ(left_out.size(), 1u);
    EXPECT_EQ(omitted_line(flop_name, left_out[0]),
              "DFFHQNx1_ASAP7_75t_R/min_pulse_width/CLK/fall\twhen \"" + when +
                  "\": unseen points 2.40 ps over 2.00 ps at 10:0");
    for (const std::string& group : timing_groups(text, "CLK")) {
      EXPECT_TRUE(has(group, "rise_constraint (")) << group;
      EXPECT_FALSE(has(group, "fall_constraint")) << group;
    }
  }

  // The unconditioned table alone
  std::vector<std::string> left_out;
  write_flop(flop_rows(), &left_out, pulse_part,
             {{table_label("CLK", "min_pulse_width", "rise_constraint"), "reference 2.10 ps over 2 ps"}});
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0],
            "CLK/min_pulse_width/rise_constraint: unconditioned: reference 2.10 ps over 2 ps");
}

TEST(LibertyPulse, WidthWithoutRowsIsLeftOut) {
  CellConfig cell = description(flop_name);
  std::vector<LedgerRow> rows = arc_rows(cell);
  add_pulse(rows, cell, "high", measured_pulse(cell, "high", high_d_larger));
  std::vector<std::string> left_out;
  std::string text = write_flop(rows, &left_out);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0], "CLK/min_pulse_width/fall_constraint: no ledger rows");
  EXPECT_EQ(timing_groups(text, "CLK").size(), 3u);
  EXPECT_FALSE(has(text, "fall_constraint (mpw")) << text;

  // Neither width measured
  left_out.clear();
  text = write_flop(arc_rows(cell), &left_out);
  EXPECT_EQ(left_out, (std::vector<std::string>{"CLK/min_pulse_width/rise_constraint: no ledger rows",
                                                "CLK/min_pulse_width/fall_constraint: no ledger rows"}));
  EXPECT_TRUE(timing_groups(text, "CLK").empty()) << text;
}

TEST(LibertyPulse, WithoutThePulsePartNoPulseIsWrittenAndPulseRowsAreRefused) {
  std::vector<std::string> left_out;
  CellConfig cell = description(flop_name);
  std::string text = write_flop(arc_rows(cell), &left_out, CellParts{});
  EXPECT_TRUE(left_out.empty());
  EXPECT_FALSE(has(text, "min_pulse_width")) << text;
  EXPECT_FALSE(has(text, "mpw_constraint")) << text;

  expect_refused(flop_rows(), CellParts{},
                 "is a pulse-width row, but the library is written without the pulse widths");
}

TEST(LibertyPulse, UnconditionedEntryOfTheSmallerStateFails) {
  // The first slew is set by D and the second by !D; each entry takes the other state in turn
  const Values high = {{36, 28.5}, {28, 37.5}};
  for (double slew : {5.0, 20.0}) {
    SCOPED_TRACE(slew);
    std::vector<LedgerRow> rows = flop_rows(high);
    std::string smaller = slew == 5 ? "!D" : "D";
    LedgerRow& entry = pulse_row(rows, "rise_constraint", "", true, slew);
    entry.value = pulse_row(rows, "rise_constraint", smaller, false, slew).value;
    entry.set_by = smaller;
    std::string message = input_error_of([&] { write_flop(rows, nullptr); });
    EXPECT_TRUE(has(message, "CLK/min_pulse_width/rise_constraint: unconditioned entry at index_1 " +
                                 std::string(slew == 5 ? "5" : "20") + ", index_2 0 gives"))
        << message;
    EXPECT_TRUE(has(message, "but the larger side state is")) << message;
  }

  // A ten-thousandth of a picosecond above the larger value
  std::vector<LedgerRow> rows = flop_rows();
  pulse_row(rows, "fall_constraint", "", true, 20).value += 1e-4;
  EXPECT_THROW(write_flop(rows, nullptr), InputError);

  // Unconditioned rows missing
  rows = flop_rows();
  rows.erase(std::remove_if(rows.begin(), rows.end(),
                            [](const LedgerRow& row) {
                              return row.timing_type == "min_pulse_width" && row.derived() &&
                                     row.table == "rise_constraint";
                            }),
             rows.end());
  expect_refused(rows, pulse_part, "CLK/min_pulse_width/rise_constraint: rows of side states but no "
                                   "unconditioned rows derived from them");
}

TEST(LibertyPulse, GarbledPulseRowsFail) {
  std::vector<LedgerRow> rows = flop_rows();
  pulse_row(rows, "rise_constraint", "D", false, 20).index_2 = 5;
  expect_refused(rows, pulse_part, "has index_2 5, but its table has one axis, so index_2 is 0");

  rows = flop_rows();
  pulse_row(rows, "rise_constraint", "!D", false, 5).group = "min_pulse_width.CLK.low";
  expect_refused(rows, pulse_part,
                 "belongs to group min_pulse_width.CLK.high, not min_pulse_width.CLK.low");

  rows = flop_rows();
  pulse_row(rows, "fall_constraint", "!D", false, 5).when = "D & SE";
  expect_refused(rows, pulse_part, "names side state \"D & SE\", which the arc does not list");

  rows = flop_rows();
  pulse_row(rows, "fall_constraint", "", true, 5).set_by = "";
  expect_refused(rows, pulse_part, "gives neither when nor set_by");

  rows = flop_rows();
  rows.push_back(pulse_row(rows, "fall_constraint", "D", false, 20));
  expect_refused(rows, pulse_part, "two \"D\" entries at index_1 20, index_2 0");

  rows = flop_rows();
  pulse_row(rows, "rise_constraint", "D", false, 5).related_pin = "D";
  expect_refused(rows, pulse_part, "belongs to no arc of the cell");
}

TEST(LibertyPulse, GarbledPulseDescriptionFails) {
  auto refused = [](const CellConfig& cell, const std::string& part) {
    std::string message = input_error_of([&] {
      write_cell_library(small_header(), cell, cell_size, flop_rows(), "pushout", generator,
                         nullptr, {}, pulse_part);
    });
    EXPECT_TRUE(has(message, part)) << message;
  };
  CellConfig cell = description(flop_name);
  cell.pulses[0].widths = {"high", "wide"};
  refused(cell, "pulse width of CLK: width \"wide\" is neither high nor low");
  cell = description(flop_name);
  cell.pulses[0].widths = {"low", "low"};
  refused(cell, "pulse width of CLK: width low appears twice");
  cell = description(flop_name);
  cell.pulses[0].widths.clear();
  refused(cell, "pulse width of CLK has no width");
  cell = description(flop_name);
  cell.pulses[0].pin = "QN";
  refused(cell, "pulse width of QN: QN is not an input of the cell");
  cell = description(flop_name);
  cell.pulses[0].sides[1] = cell.pulses[0].sides[0];
  refused(cell, "pulse width of CLK: side state \"D\" appears twice");
  cell = description(flop_name);
  cell.pulses[0].sides[0].sdf_cond = "D == \"1\"";
  refused(cell, "pulse width of CLK: side state \"D\" contains a quote");
  cell = description(flop_name);
  cell.pulses[0].sides[1].sdf_cond.clear();
  refused(cell, "pulse width of CLK has a side state without when or sdf_cond");
}

// Leakage

TEST(LibertyLeakage, StatesAndTheirMean) {
  std::vector<LedgerRow> rows = arc_rows(description(flop_name));
  std::vector<LedgerRow> states = leakage_rows();
  rows.insert(rows.end(), states.begin(), states.end());
  std::vector<std::string> left_out;
  std::string text = write_flop(rows, &left_out, leakage_part);
  EXPECT_TRUE(left_out.empty());

  // 1837.893 pW over 8 states is 229.736625 pW
  EXPECT_TRUE(has(text, "    area : 0.2916;\n    cell_leakage_power : 229.737;\n    pg_pin (VDD) {\n"))
      << text;

  // One group a state, in the order of their when, after the pg_pin groups
  std::string expected = "      voltage_name : \"VSS\";\n    }\n";
  std::vector<std::pair<std::string, double>> sorted = kit_leakage;
  std::sort(sorted.begin(), sorted.end());
  for (const auto& [when, value] : sorted) expected += leakage_group(list_text({value}), when);
  expected += "    ff (IQN,IQNN) {\n";
  EXPECT_TRUE(has(text, expected)) << text;
  EXPECT_EQ(occurrences(text, "leakage_power () {"), 8u);
  EXPECT_EQ(occurrences(text, "related_pg_pin : VDD;"), 8u);

  // Both criteria's libraries state the same leakage
  std::string other = write_flop(rows, nullptr, leakage_part, {}, "passfail");
  std::size_t cell = text.find("  cell (");
  EXPECT_EQ(other.substr(other.find("  cell (")), text.substr(cell));
}

TEST(LibertyLeakage, UnequalStatesGiveTheirMeanInEitherOrder) {
  for (const auto& states :
       {std::vector<std::pair<std::string, double>>{{"(CLK * D * QN)", 100}, {"(CLK * D * !QN)", 300.5}},
        std::vector<std::pair<std::string, double>>{{"(CLK * D * QN)", 300.5}, {"(CLK * D * !QN)", 100}}}) {
    std::vector<LedgerRow> rows = arc_rows(description(flop_name));
    std::vector<LedgerRow> leakage = leakage_rows(states);
    rows.insert(rows.end(), leakage.begin(), leakage.end());
    std::string text = write_flop(rows, nullptr, leakage_part);
    EXPECT_TRUE(has(text, "    cell_leakage_power : 200.25;\n")) << text;
  }
}

TEST(LibertyLeakage, StateWithoutValueLeavesAllLeakageOut) {
  // The first state in the written order, then the last
  for (const std::string& when : {std::string("(!CLK * !D * !QN)"), std::string("(CLK * D * QN)")}) {
    SCOPED_TRACE(when);
    std::vector<LedgerRow> rows = arc_rows(description(flop_name));
    std::vector<LedgerRow> states = leakage_rows();
    for (LedgerRow& row : states)
      if (row.when == when) {
        row.has_value = false;
        row.status = "error: the operating point holds QN at 0.35 V";
      }
    rows.insert(rows.end(), states.begin(), states.end());
    std::vector<std::string> left_out;
    std::string text = write_flop(rows, &left_out, leakage_part);
    expect_no_leakage(text);
    ASSERT_EQ(left_out.size(), 1u);
    EXPECT_EQ(omitted_line(flop_name, left_out[0]),
              "DFFHQNx1_ASAP7_75t_R/leakage/VDD/leakage_power\twhen \"" + when +
                  "\": without value (error: the operating point holds QN at 0.35 V)");
  }

  // Every state that failed is named
  std::vector<LedgerRow> rows = arc_rows(description(flop_name));
  std::vector<LedgerRow> states = leakage_rows();
  states[0].has_value = false;
  states[0].status = "error: no operating point";
  states[7].status = "unconverged: gmin stepping";
  states[7].has_value = false;
  rows.insert(rows.end(), states.begin(), states.end());
  std::vector<std::string> left_out;
  write_flop(rows, &left_out, leakage_part);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0], leakage_label() + ": when \"(!CLK * !D * QN)\": without value "
                                           "(unconverged: gmin stepping); when \"(CLK * D * !QN)\": "
                                           "without value (error: no operating point)");
}

TEST(LibertyLeakage, NegativeValueLeavesAllLeakageOut) {
  std::vector<LedgerRow> rows = arc_rows(description(flop_name));
  std::size_t first = rows.size();
  std::vector<LedgerRow> states = leakage_rows();
  rows.insert(rows.end(), states.begin(), states.end());
  LedgerRow& state = rows[first + 3];
  state.value = -0.001;
  std::vector<std::string> left_out;
  std::string text = write_flop(rows, &left_out, leakage_part);
  expect_no_leakage(text);
  EXPECT_EQ(left_out, (std::vector<std::string>{
                          leakage_label() + ": when \"(CLK * !D * QN)\": with a negative value (ok)"}));

  // Zero is written
  state.value = 0;
  left_out.clear();
  text = write_flop(rows, &left_out, leakage_part);
  EXPECT_TRUE(has(text, leakage_group("0", "(CLK * !D * QN)"))) << text;
  EXPECT_TRUE(has(text, "    cell_leakage_power : 204.073;\n")) << text;
}

TEST(LibertyLeakage, NoRowsLeavesLeakageOut) {
  std::vector<std::string> left_out;
  std::string text = write_flop(arc_rows(description(flop_name)), &left_out, leakage_part);
  EXPECT_EQ(left_out, (std::vector<std::string>{"VDD/leakage/leakage_power: no ledger rows"}));
  expect_no_leakage(text);

  // Without the part nothing is stated or left out
  left_out.clear();
  text = write_flop(arc_rows(description(flop_name)), &left_out, CellParts{});
  EXPECT_TRUE(left_out.empty());
  expect_no_leakage(text);
}

TEST(LibertyLeakage, GarbledLeakageRowsFail) {
  expect_refused(leakage_rows(), CellParts{},
                 "is a leakage row, but the library is written without leakage");
  auto refused = [](const std::string& part, auto change) {
    std::vector<LedgerRow> rows = leakage_rows();
    change(rows[2]);
    expect_refused(rows, leakage_part, part);
  };
  const std::string shape = "a leakage row has group leakage and no pin, related_pin or timing_type";
  refused(shape, [](LedgerRow& row) { row.pin = "CLK"; });
  refused(shape, [](LedgerRow& row) { row.related_pin = "CLK"; });
  refused(shape, [](LedgerRow& row) { row.timing_type = "leakage"; });
  refused(shape, [](LedgerRow& row) { row.group = "pins"; });
  refused("a leakage row is measured, never derived (set_by)",
          [](LedgerRow& row) { row.set_by = "(CLK * D * QN)"; });
  refused("a leakage row names its state in when", [](LedgerRow& row) { row.when.clear(); });
  refused("when is not a Liberty condition", [](LedgerRow& row) { row.when = "(CLK * D * !QN"; });
  refused("when contains a quote", [](LedgerRow& row) { row.when = "(CLK * \"D\")"; });
  refused("when names Q, which is not a pin of the cell",
          [](LedgerRow& row) { row.when = "(CLK * D * !Q)"; });
  refused("two leakage rows with when \"(CLK * D * !QN)\"",
          [](LedgerRow& row) { row.when = "(CLK * D * !QN)"; });
}

// Tools

class LibertyPulseTools : public FolderTest {};

// The report and SDF that OpenSTA gives for a one-flop design on the library, with the clock's
// slew at 20 ps. The first clock leaves a 100 ps high phase and the second a 100 ps low phase, so
// that the verbose report shows the high check and then the low one. The slew is set on the port
// because OpenSTA 3.1.0 read the 5 ps entry under set_clock_transition 20.
std::string sta_pulse_report(const std::string& library, const std::string& sdf) {
  std::string script = library + ".tcl";
  save(script, "read_liberty " + library + "\n" +
                   "read_verilog " + cases + "one_flop.v\n"
                   "link_design one_flop\n"
                   "create_clock -name clk -period 1000 -waveform {0 100} [get_ports clk]\n"
                   "set_input_transition 20 [get_ports clk]\n"
                   "report_check_types -min_pulse_width -verbose\n"
                   "create_clock -name clk -period 1000 -waveform {0 900} [get_ports clk]\n"
                   "report_check_types -min_pulse_width -verbose\n"
                   "write_sdf -no_timestamp -no_version " + sdf + "\n");
  int status = 0;
  std::string output = run("sta -no_init -exit " + script, status);
  EXPECT_EQ(status, 0) << output;
  return output;
}

TEST_F(LibertyPulseTools, StaAndSdfTakeTheLargerPulseWidthInBothOrders) {
  CellContext context = kit_flop_context();
  std::vector<LedgerRow> ledger =
      read_ledger(std::string(PROJECT_ROOT) + "/ledger/passfail/DFFHQNx1_ASAP7_75t_R.csv");
  std::vector<LedgerRow> leakage = leakage_rows();
  ledger.insert(ledger.end(), leakage.begin(), leakage.end());

  // At a clock slew of 20 ps the larger state gives 36.25 ps high and 28.25 ps low in both cases,
  // and the smaller 28.5 ps and 25.5 ps
  for (const char* name : {"d_larger", "not_d_larger"}) {
    SCOPED_TRACE(name);
    std::vector<LedgerRow> rows = ledger;
    std::vector<LedgerRow> pulse = read_ledger(cases + name + ".pulse.csv");
    rows.insert(rows.end(), pulse.begin(), pulse.end());
    std::vector<std::string> left_out;
    std::string library = file(std::string(name) + ".lib");
    save(library, write_cell_library(context.header, context.cell, context.size, rows, "passfail",
                                     generator, &left_out, {}, both_parts));
    EXPECT_TRUE(left_out.empty());

    std::string sdf = file(std::string(name) + ".sdf");
    std::string output = sta_pulse_report(library, sdf);
    EXPECT_FALSE(has(output, "Error")) << output;
    EXPECT_FALSE(has(output, "Warning")) << output;
    EXPECT_TRUE(has(output, "36.25   required pulse width (high)")) << output;
    EXPECT_TRUE(has(output, "28.25   required pulse width (low)")) << output;
    EXPECT_EQ(occurrences(output, "required pulse width"), 2u) << output;

    std::ifstream in(sdf);
    std::string sdf_text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    EXPECT_TRUE(has(sdf_text, "(WIDTH (posedge CLK) (36.250::36.250))")) << sdf_text;
    EXPECT_TRUE(has(sdf_text, "(WIDTH (negedge CLK) (28.250::28.250))")) << sdf_text;
    EXPECT_EQ(occurrences(sdf_text, "(WIDTH "), 2u) << sdf_text;
  }
}

TEST_F(LibertyPulseTools, StaAndYosysReadPulseAndLeakageWrittenAndMerged) {
  CellConfig flop = description(flop_name);
  CellConfig latch = description(latch_name);
  std::vector<LedgerRow> flop_all = flop_rows();
  std::vector<LedgerRow> flop_leakage = leakage_rows();
  flop_all.insert(flop_all.end(), flop_leakage.begin(), flop_leakage.end());
  std::vector<LedgerRow> latch_all = arc_rows(latch);
  add_pulse(latch_all, latch, "high", measured_pulse(latch, "high", {{20, 23.25}, {23.25, 25.5}}));
  std::vector<LedgerRow> latch_leakage =
      leakage_rows({{"(CLK * D * Q)", 150.5}, {"(CLK * !D * !Q)", 140.25}, {"(!CLK * D * Q)", 160},
                    {"(!CLK * !D * !Q)", 155}});
  latch_all.insert(latch_all.end(), latch_leakage.begin(), latch_leakage.end());

  std::string flop_path = file("flop.lib");
  std::string latch_path = file("latch.lib");
  std::string merged = file("merged.lib");
  save(flop_path, write_cell_library(small_header(), flop, cell_size, flop_all, "pushout", generator,
                                     nullptr, {}, both_parts));
  save(latch_path, write_cell_library(small_header(), latch, cell_size, latch_all, "pushout",
                                      generator, nullptr, {}, both_parts));
  std::string joined = merge_libraries({flop_path, latch_path}, "pushout_ledger_pushout",
                                       "pushout merge 0.1");
  save(merged, joined);
  EXPECT_EQ(occurrences(joined, "timing_type : min_pulse_width;"), 6u);
  EXPECT_EQ(occurrences(joined, "lu_table_template (mpw_constraint_template_2)"), 1u);
  EXPECT_EQ(occurrences(joined, "cell_leakage_power : "), 2u);

  expect_sta_reads(flop_path, 1);
  expect_sta_reads(latch_path, 1);
  expect_sta_reads(merged, 2);

  int status = 0;
  std::string output =
      run("yosys -p 'read_liberty -lib " + merged + "; read_liberty " + merged + "'", status);
  EXPECT_EQ(status, 0) << output;
  EXPECT_FALSE(has(output, "ERROR")) << output;
  EXPECT_FALSE(has(output, "Warning")) << output;
  EXPECT_EQ(occurrences(output, "Imported 2 cell types"), 2u) << output;
}

}  // namespace
}  // namespace pl
