#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#include "common/error.h"
#include "liberty/merge.h"
#include "liberty/writer.h"
#include "liberty_support.h"
#include "test_support.h"

namespace pl {
namespace {

const std::string cases = std::string(PROJECT_ROOT) + "/tests/cases/liberty/";
const std::string generator = "pushout liberty 0.1, ledger/pushout/DFFHQNx1_ASAP7_75t_R.csv";
const std::string shipped_liberty =
    "/opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib";
const std::string shipped_lvt_liberty =
    "/opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib";

CellConfig flop() {
  CellConfig cell;
  cell.path = "cells/DFFHQNx1_ASAP7_75t_R.toml";
  cell.name = "DFFHQNx1_ASAP7_75t_R";
  cell.storage = "ff";
  cell.storage_variables = {"IQN", "IQNN"};
  cell.clocked_on = "CLK";
  cell.next_state = "!D";
  cell.output = "QN";
  cell.pins = {{"CLK", "input", true, ""},
               {"D", "input", false, ""},
               {"QN", "output", false, "IQN"}};
  cell.arcs = {{"delay", "QN", "CLK", "rising_edge", "non_unate"},
               {"constraint", "D", "CLK", "setup_rising", ""},
               {"constraint", "D", "CLK", "hold_rising", ""}};
  return cell;
}

const CellSize flop_size{1.08, 0.27};

void add_table(std::vector<LedgerRow>& rows, const std::string& pin, const std::string& timing_type,
               const std::string& table, const std::vector<double>& index_1,
               const std::vector<double>& index_2, const std::vector<std::vector<double>>& values,
               const std::string& related_pin = "CLK") {
  for (std::size_t i = 0; i < index_1.size(); ++i)
    for (std::size_t j = 0; j < index_2.size(); ++j) {
      LedgerRow row;
      row.group = timing_type + "." + pin;
      row.pin = pin;
      row.related_pin = related_pin;
      row.timing_type = timing_type;
      row.table = table;
      row.index_1 = index_1[i];
      row.index_2 = index_2[j];
      row.has_value = true;
      row.value = values[i][j];
      row.runs = 1;
      row.status = "ok";
      rows.push_back(row);
    }
}

void add_capacitance(std::vector<LedgerRow>& rows, const std::string& pin, const std::string& table,
                     double value) {
  LedgerRow row;
  row.group = "pins";
  row.pin = pin;
  row.table = table;
  row.has_value = true;
  row.value = value;
  row.status = "ok";
  rows.push_back(row);
}

void add_flop_capacitances(std::vector<LedgerRow>& rows) {
  add_capacitance(rows, "CLK", "capacitance", 0.474736);
  add_capacitance(rows, "CLK", "rise_capacitance", 0.474467);
  add_capacitance(rows, "CLK", "fall_capacitance", 0.474736);
  add_capacitance(rows, "D", "capacitance", 0.558822);
  add_capacitance(rows, "D", "rise_capacitance", 0.558822);
  add_capacitance(rows, "D", "fall_capacitance", 0.555706);
}

std::vector<LedgerRow> flop_rows() {
  std::vector<LedgerRow> rows;
  add_flop_capacitances(rows);

  std::vector<double> slews = {5, 20};
  std::vector<double> loads = {0.72, 1.44};
  add_table(rows, "QN", "rising_edge", "cell_rise", slews, loads,
            {{51.286, 56.4726}, {56.3661, 61.5683}});
  add_table(rows, "QN", "rising_edge", "rise_transition", slews, loads, {{10.5, 14.25}, {11, 15}});
  add_table(rows, "QN", "rising_edge", "cell_fall", slews, loads, {{45.5, 49.75}, {47, 51.125}});
  add_table(rows, "QN", "rising_edge", "fall_transition", slews, loads, {{8.5, 12}, {9, 12.5}});
  add_table(rows, "D", "setup_rising", "rise_constraint", slews, slews,
            {{11.5, 12.25}, {13, 14.125}});
  add_table(rows, "D", "setup_rising", "fall_constraint", slews, slews,
            {{21.5, 22.25}, {23, 24.125}});
  add_table(rows, "D", "hold_rising", "rise_constraint", slews, slews,
            {{-3.5, -4.25}, {-2, -1.125}});
  add_table(rows, "D", "hold_rising", "fall_constraint", slews, slews,
            {{-7.5, -8.25}, {-6, -5.125}});
  return rows;
}

std::string write_flop(const std::vector<LedgerRow>& rows, std::vector<std::string>* left_out,
                  const LibertyHeader& header = small_header(), const CellConfig& cell = flop()) {
  return write_cell_library(header, cell, flop_size, rows, "pushout10", generator, left_out);
}

// Text of the timing group of D with this timing_type, or empty
std::string timing_group(const std::string& text, const std::string& timing_type) {
  std::size_t type = text.find("timing_type : " + timing_type + ";");
  if (type == std::string::npos) return "";
  std::size_t start = text.rfind("timing () {", type);
  std::size_t end = text.find("\n      }\n", type);
  return text.substr(start, end - start);
}

// Text of a group opened by `opening` at the indent of `indent`, up to its closing brace
std::string group_text(const std::string& text, const std::string& opening,
                       const std::string& indent) {
  std::size_t start = text.find("\n" + indent + opening + " {\n");
  if (start == std::string::npos) return "";
  std::size_t end = text.find("\n" + indent + "}\n", start);
  return text.substr(start + 1, end - start + indent.size() + 2);
}

std::string cell_text(const std::string& text, const std::string& cell) {
  return group_text(text, "cell (" + cell + ")", "  ");
}

std::string template_text(const std::string& text, const std::string& name) {
  return group_text(text, "lu_table_template (" + name + ")", "  ");
}

// Lines of a written library between the library line and its first template
std::vector<std::string> written_header(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text.substr(text.find("\nlibrary (") + 1));
  std::string line;
  std::getline(in, line);
  while (std::getline(in, line) && line.rfind("  lu_table_template", 0) != 0 &&
         line.rfind("  cell (", 0) != 0)
    lines.push_back(line);
  return lines;
}

std::vector<LedgerRow> without(std::vector<LedgerRow> rows, const std::string& timing_type,
                               const std::string& table, double index_1, double index_2) {
  rows.erase(std::remove_if(rows.begin(), rows.end(),
                            [&](const LedgerRow& row) {
                              return row.timing_type == timing_type && row.table == table &&
                                     row.index_1 == index_1 && row.index_2 == index_2;
                            }),
             rows.end());
  return rows;
}

LedgerRow& find_row(std::vector<LedgerRow>& rows, const std::string& timing_type,
                    const std::string& table, double index_1, double index_2) {
  for (LedgerRow& row : rows)
    if (row.timing_type == timing_type && row.table == table && row.index_1 == index_1 &&
        row.index_2 == index_2)
      return row;
  throw std::logic_error("no such row");
}

std::string scratch_dir() {
  auto dir = std::filesystem::temp_directory_path() /
             ("pushout_liberty_test_" + std::to_string(::getpid()));
  std::filesystem::create_directories(dir);
  return dir.string();
}

// Writer

TEST(LibertyWriter, WritesGroupsAndNumbers) {
  std::vector<std::string> left_out;
  std::string text = write_flop(flop_rows(), &left_out);

  EXPECT_TRUE(left_out.empty());
  EXPECT_EQ(text.substr(0, text.find('\n')),
            "/* Generated by " + generator + " from the ledger; do not edit. */");
  EXPECT_TRUE(has(text, "\nlibrary (pushout_ledger_pushout10_DFFHQNx1_ASAP7_75t_R) {\n"));
  EXPECT_TRUE(has(text, "  delay_model : table_lookup;\n"));
  EXPECT_TRUE(has(text, "  time_unit : \"1ps\";\n"));
  EXPECT_TRUE(has(text, "  capacitive_load_unit (1,ff);\n"));
  EXPECT_TRUE(has(text, "  voltage_map (VDD, 0.7);\n"));
  EXPECT_TRUE(has(text, "  slew_upper_threshold_pct_fall : 90;\n"));
  EXPECT_TRUE(has(text, "  nom_voltage : 0.7;\n"));
  EXPECT_TRUE(has(text, "  operating_conditions (PVT_0P7V_25C) {\n    process : 1;\n"
                        "    temperature : 25;\n    voltage : 0.7;\n  }\n"));
  EXPECT_TRUE(has(text, "  default_operating_conditions : PVT_0P7V_25C;\n"));
  EXPECT_TRUE(has(text, "  lu_table_template (constraint_template_2x2) {\n"
                        "    variable_1 : constrained_pin_transition;\n"
                        "    variable_2 : related_pin_transition;\n"
                        "    index_1 (\"5, 20\");\n    index_2 (\"5, 20\");\n  }\n"));
  EXPECT_TRUE(has(text, "  lu_table_template (delay_template_2x2) {\n"
                        "    variable_1 : input_net_transition;\n"
                        "    variable_2 : total_output_net_capacitance;\n"
                        "    index_1 (\"5, 20\");\n    index_2 (\"0.72, 1.44\");\n  }\n"));

  EXPECT_TRUE(has(text, "  cell (DFFHQNx1_ASAP7_75t_R) {\n    area : 0.2916;\n"));
  EXPECT_TRUE(has(text, "    pg_pin (VDD) {\n      pg_type : primary_power;\n"
                        "      voltage_name : \"VDD\";\n    }\n"));
  EXPECT_TRUE(has(text, "    pg_pin (VSS) {\n      pg_type : primary_ground;\n"
                        "      voltage_name : \"VSS\";\n    }\n"));
  EXPECT_TRUE(has(text, "    ff (IQN,IQNN) {\n      clocked_on : \"CLK\";\n"
                        "      next_state : \"!D\";\n    }\n"));
  EXPECT_TRUE(has(text, "    pin (CLK) {\n      direction : input;\n      clock : true;\n"
                        "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
                        "      capacitance : 0.474736;\n      rise_capacitance : 0.474467;\n"
                        "      fall_capacitance : 0.474736;\n    }\n"));
  EXPECT_TRUE(has(text, "      fall_capacitance : 0.555706;\n"));
  EXPECT_TRUE(has(text, "    pin (QN) {\n      direction : output;\n"
                        "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
                        "      function : \"IQN\";\n      timing () {\n"
                        "        related_pin : \"CLK\";\n        timing_sense : non_unate;\n"
                        "        timing_type : rising_edge;\n"
                        "        cell_rise (delay_template_2x2) {\n"
                        "          index_1 (\"5, 20\");\n"
                        "          index_2 (\"0.72, 1.44\");\n"
                        "          values ( \\\n"
                        "            \"51.286, 56.4726\", \\\n"
                        "            \"56.3661, 61.5683\" \\\n"
                        "          );\n        }\n"));
  EXPECT_EQ(occurrences(text, "clock : true;"), 1u);

  std::string setup = timing_group(text, "setup_rising");
  EXPECT_TRUE(has(setup, "related_pin : \"CLK\";\n        timing_type : setup_rising;\n"
                         "        rise_constraint (constraint_template_2x2) {\n"));
  EXPECT_TRUE(has(setup, "\"11.5, 12.25\", \\\n            \"13, 14.125\" \\\n"));
  EXPECT_TRUE(has(setup, "fall_constraint (constraint_template_2x2)"));
  EXPECT_FALSE(has(setup, "timing_sense"));
  std::string hold = timing_group(text, "hold_rising");
  EXPECT_TRUE(has(hold, "\"-3.5, -4.25\", \\\n            \"-2, -1.125\" \\\n"));

  // Delay tables in the Liberty order
  std::size_t cell_rise = text.find("cell_rise (");
  std::size_t rise_transition = text.find("rise_transition (");
  std::size_t cell_fall = text.find("cell_fall (");
  std::size_t fall_transition = text.find("fall_transition (");
  EXPECT_LT(cell_rise, rise_transition);
  EXPECT_LT(rise_transition, cell_fall);
  EXPECT_LT(cell_fall, fall_transition);

  EXPECT_FALSE(has(text, "date"));
  EXPECT_FALSE(has(text, "Date"));
  EXPECT_EQ(text.back(), '\n');
  EXPECT_EQ(occurrences(text, "{"), occurrences(text, "}"));
}

TEST(LibertyWriter, SameOutputForAnyRowOrder) {
  std::vector<LedgerRow> rows = flop_rows();
  std::string forward = write_flop(rows, nullptr);

  std::reverse(rows.begin(), rows.end());
  EXPECT_EQ(write_flop(rows, nullptr), forward);

  std::rotate(rows.begin(), rows.begin() + 7, rows.end());
  EXPECT_EQ(write_flop(rows, nullptr), forward);
}

TEST(LibertyWriter, SixSignificantDigits) {
  std::vector<LedgerRow> rows = flop_rows();
  find_row(rows, "setup_rising", "rise_constraint", 5, 5).value = 12.3456789;
  find_row(rows, "setup_rising", "rise_constraint", 5, 20).value = 1234567.0;
  find_row(rows, "setup_rising", "rise_constraint", 20, 5).value = -0.0;
  std::string setup = timing_group(write_flop(rows, nullptr), "setup_rising");
  EXPECT_TRUE(has(setup, "\"12.3457, 1.23457e+06\", \\\n            \"0, 14.125\""));
}

TEST(LibertyWriter, LeavesOutTableWithErrorEntry) {
  std::vector<LedgerRow> rows = flop_rows();
  LedgerRow& failed = find_row(rows, "setup_rising", "rise_constraint", 20, 5);
  failed.has_value = false;
  failed.status = "error: no output transition";

  std::vector<std::string> left_out;
  std::string text = write_flop(rows, &left_out);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0], "D/setup_rising/rise_constraint: 1 entry without value "
                         "(error: no output transition)");

  std::string setup = timing_group(text, "setup_rising");
  EXPECT_FALSE(has(setup, "rise_constraint"));
  EXPECT_TRUE(has(setup, "fall_constraint (constraint_template_2x2)"));
  EXPECT_TRUE(has(timing_group(text, "hold_rising"), "rise_constraint"));
  EXPECT_EQ(occurrences(text, "cell_rise ("), 1u);
}

TEST(LibertyWriter, LeavesOutTableThatMissesAnAccuracyGate) {
  std::vector<std::string> left_out;
  std::string text = write_cell_library(small_header(), flop(), flop_size, flop_rows(), "pushout10", generator,
                                        &left_out, {{"D/hold_rising/fall_constraint", "unseen points 3.10 ps over 2 ps"}});
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0], "D/hold_rising/fall_constraint: unseen points 3.10 ps over 2 ps");
  std::string hold = timing_group(text, "hold_rising");
  EXPECT_FALSE(has(hold, "fall_constraint"));
  EXPECT_TRUE(has(hold, "rise_constraint"));
  EXPECT_TRUE(has(timing_group(text, "setup_rising"), "fall_constraint"));
}

TEST(LibertyWriter, LeavesOutTableWithStatusNotOk) {
  std::vector<LedgerRow> rows = flop_rows();
  find_row(rows, "rising_edge", "fall_transition", 5, 0.72).status = "unconverged: 12 runs";
  find_row(rows, "rising_edge", "fall_transition", 20, 1.44).status = "unconverged: 9 runs";

  std::vector<std::string> left_out;
  std::string text = write_flop(rows, &left_out);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0], "QN/rising_edge/fall_transition: 2 entries not ok "
                         "(unconverged: 12 runs)");
  EXPECT_FALSE(has(text, "fall_transition ("));
  EXPECT_TRUE(has(text, "cell_fall ("));
}

TEST(LibertyWriter, LeavesOutTableWithHole) {
  std::vector<LedgerRow> rows = without(flop_rows(), "hold_rising", "fall_constraint", 20, 5);

  std::vector<std::string> left_out;
  std::string text = write_flop(rows, &left_out);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0], "D/hold_rising/fall_constraint: 1 hole in the 2x2 grid "
                         "(first at index_1 20, index_2 5)");
  std::string hold = timing_group(text, "hold_rising");
  EXPECT_TRUE(has(hold, "rise_constraint"));
  EXPECT_FALSE(has(hold, "fall_constraint"));
}

TEST(LibertyWriter, CompleteGridIsWritten) {
  // One entry short of a 2x3 grid is a hole; the full 2x3 grid gets its own template
  std::vector<LedgerRow> rows = flop_rows();
  add_table(rows, "D", "hold_rising", "fall_constraint", {5, 20}, {40}, {{-9}, {-7}});
  std::vector<std::string> left_out;
  std::string text = write_flop(rows, &left_out);
  EXPECT_TRUE(left_out.empty());
  EXPECT_TRUE(has(text, "lu_table_template (constraint_template_2x3) {"));
  EXPECT_TRUE(has(timing_group(text, "hold_rising"), "fall_constraint (constraint_template_2x3)"));

  left_out.clear();
  write_flop(without(rows, "hold_rising", "fall_constraint", 20, 40), &left_out);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0], "D/hold_rising/fall_constraint: 1 hole in the 2x3 grid "
                         "(first at index_1 20, index_2 40)");
}

TEST(LibertyWriter, DropsTimingGroupWithoutTables) {
  std::vector<LedgerRow> rows = flop_rows();
  find_row(rows, "hold_rising", "rise_constraint", 5, 5).has_value = false;
  rows = without(rows, "hold_rising", "fall_constraint", 5, 20);

  std::vector<std::string> left_out;
  std::string text = write_flop(rows, &left_out);
  EXPECT_EQ(left_out.size(), 2u);
  EXPECT_TRUE(timing_group(text, "hold_rising").empty());
  EXPECT_FALSE(timing_group(text, "setup_rising").empty());
}

TEST(LibertyWriter, ReportsTableWithoutRows) {
  std::vector<LedgerRow> rows = flop_rows();
  rows.erase(std::remove_if(rows.begin(), rows.end(),
                            [](const LedgerRow& row) { return row.table == "cell_fall"; }),
             rows.end());
  std::vector<std::string> left_out;
  std::string text = write_flop(rows, &left_out);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0], "QN/rising_edge/cell_fall: no ledger rows");
  EXPECT_FALSE(has(text, "cell_fall ("));
}

TEST(LibertyWriter, LeavesOutMissingCapacitance) {
  std::vector<LedgerRow> rows = flop_rows();
  rows.erase(std::remove_if(rows.begin(), rows.end(),
                            [](const LedgerRow& row) {
                              return row.pin == "D" && row.table == "rise_capacitance";
                            }),
             rows.end());
  for (LedgerRow& row : rows)
    if (row.pin == "CLK" && row.table == "capacitance") {
      row.has_value = false;
      row.status = "error: no current";
    }

  std::vector<std::string> left_out;
  std::string text = write_flop(rows, &left_out);
  ASSERT_EQ(left_out.size(), 2u);
  EXPECT_EQ(left_out[0], "CLK/capacitance: without value (error: no current)");
  EXPECT_EQ(left_out[1], "D/rise_capacitance: no ledger row");
  EXPECT_TRUE(has(text, "      clock : true;\n      related_power_pin : VDD;\n"
                        "      related_ground_pin : VSS;\n      rise_capacitance : 0.474467;\n"));
  EXPECT_TRUE(has(text, "      capacitance : 0.558822;\n      fall_capacitance : 0.555706;\n"));
}

TEST(LibertyWriter, UnknownArcRowThrows) {
  std::vector<LedgerRow> rows = flop_rows();
  add_table(rows, "D", "removal_rising", "rise_constraint", {5, 20}, {5, 20}, {{1, 2}, {3, 4}});
  EXPECT_THROW(write_flop(rows, nullptr), InputError);

  rows = flop_rows();
  add_table(rows, "D", "setup_rising", "cell_rise", {5, 20}, {5, 20}, {{1, 2}, {3, 4}});
  EXPECT_THROW(write_flop(rows, nullptr), InputError);

  rows = flop_rows();
  add_table(rows, "Q", "rising_edge", "cell_rise", {5, 20}, {0.72, 1.44}, {{1, 2}, {3, 4}});
  EXPECT_THROW(write_flop(rows, nullptr), InputError);

  rows = flop_rows();
  add_capacitance(rows, "QN", "capacitance", 0.5);
  EXPECT_THROW(write_flop(rows, nullptr), InputError);

  rows = flop_rows();
  rows[0].related_pin = "CLK";
  EXPECT_THROW(write_flop(rows, nullptr), InputError);
}

TEST(LibertyWriter, DuplicateEntryThrows) {
  std::vector<LedgerRow> rows = flop_rows();
  rows.push_back(find_row(rows, "setup_rising", "fall_constraint", 5, 20));
  EXPECT_THROW(write_flop(rows, nullptr), InputError);

  rows = flop_rows();
  add_capacitance(rows, "D", "capacitance", 0.6);
  EXPECT_THROW(write_flop(rows, nullptr), InputError);
}

TEST(LibertyWriter, MissingHeaderAttributeThrows) {
  std::vector<LedgerRow> rows = flop_rows();
  for (const char* name : {"time_unit", "slew_derate_from_library", "nom_temperature",
                           "input_threshold_pct_fall", "default_operating_conditions"}) {
    LibertyHeader header = small_header();
    header.attributes.erase(name);
    EXPECT_THROW(write_flop(rows, nullptr, header), InputError) << name;
  }

  LibertyHeader header = small_header();
  header.voltage_map.erase("VSS");
  EXPECT_THROW(write_flop(rows, nullptr, header), InputError);

  header = small_header();
  header.operating_conditions.clear();
  EXPECT_THROW(write_flop(rows, nullptr, header), InputError);
}

TEST(LibertyWriter, GarbledHeaderAttributeThrows) {
  std::vector<LedgerRow> rows = flop_rows();
  LibertyHeader header = small_header();
  header.attributes["nom_voltage"] = "0.7V";
  EXPECT_THROW(write_flop(rows, nullptr, header), InputError);

  header = small_header();
  header.attributes["time_unit"] = "1parsec";
  EXPECT_THROW(write_flop(rows, nullptr, header), InputError);

  header = small_header();
  header.capacitive_load_unit = "nf";
  EXPECT_THROW(write_flop(rows, nullptr, header), InputError);

  header = small_header();
  header.attributes["default_operating_conditions"] = "PVT_0P7V_100C";
  EXPECT_THROW(write_flop(rows, nullptr, header), InputError);

  try {
    header = small_header();
    header.attributes["slew_derate_from_library"] = "one";
    write_flop(rows, nullptr, header);
    FAIL() << "no exception";
  } catch (const InputError& error) {
    EXPECT_TRUE(has(error.what(), "small_header.lib"));
    EXPECT_TRUE(has(error.what(), "slew_derate_from_library"));
  }
}

TEST(LibertyWriter, HeaderNumbersPrintedAlike) {
  // Two kit headers that spell one value differently give the same line
  LibertyHeader header = small_header();
  header.attributes["nom_voltage"] = "0.70";
  header.attributes["slew_lower_threshold_pct_rise"] = "10.0";
  std::string text = write_flop(flop_rows(), nullptr, header);
  EXPECT_TRUE(has(text, "  nom_voltage : 0.7;\n"));
  EXPECT_TRUE(has(text, "  slew_lower_threshold_pct_rise : 10;\n"));
  EXPECT_EQ(written_header(text), written_header(write_flop(flop_rows(), nullptr)));
}

TEST(LibertyWriter, ConvertsToLibraryUnits) {
  LibertyHeader header = small_header();
  header.attributes["time_unit"] = "1ns";
  header.capacitive_load_unit = "pf";
  header.templates.clear();
  std::string text = write_flop(flop_rows(), nullptr, header);
  EXPECT_TRUE(has(text, "  time_unit : \"1ns\";\n"));
  EXPECT_TRUE(has(text, "  capacitive_load_unit (1,pf);\n"));
  EXPECT_TRUE(has(text, "      capacitance : 0.000474736;\n"));
  EXPECT_TRUE(has(text, "          index_1 (\"0.005, 0.02\");\n"
                        "          index_2 (\"0.00072, 0.00144\");\n"));
  EXPECT_TRUE(has(timing_group(text, "setup_rising"), "\"0.0115, 0.01225\""));
}

TEST(LibertyWriter, TemplateNamesFollowTheGrid) {
  // The header grid keeps the header name whichever arc comes first; another grid of the same
  // size gets a name of its own
  for (bool setup_off_grid : {true, false}) {
    std::string moved = setup_off_grid ? "setup_rising" : "hold_rising";
    std::string kept = setup_off_grid ? "hold_rising" : "setup_rising";
    std::vector<LedgerRow> rows = flop_rows();
    for (LedgerRow& row : rows)
      if (row.timing_type == moved && row.index_2 == 20) row.index_2 = 40;

    std::string text = write_flop(rows, nullptr);
    EXPECT_TRUE(has(timing_group(text, kept), "rise_constraint (constraint_template_2x2) {"))
        << moved;
    EXPECT_TRUE(has(timing_group(text, moved), "rise_constraint (constraint_template_2x2_2) {"))
        << moved;
    EXPECT_TRUE(has(text, "  lu_table_template (constraint_template_2x2_2) {\n"
                          "    variable_1 : constrained_pin_transition;\n"
                          "    variable_2 : related_pin_transition;\n"
                          "    index_1 (\"5, 20\");\n    index_2 (\"5, 40\");\n  }\n"))
        << moved;
    EXPECT_EQ(occurrences(text, "lu_table_template ("), 3u) << moved;
  }
}

TEST(LibertyWriter, TemplateMatchTolerance) {
  // A millionth of a picosecond apart is a different grid; a rounding error is not
  std::vector<LedgerRow> rows = flop_rows();
  for (LedgerRow& row : rows)
    if (row.timing_type == "setup_rising" && row.index_1 == 20) row.index_1 = 20 * (1 + 1e-12);
  EXPECT_TRUE(has(write_flop(rows, nullptr), "rise_constraint (constraint_template_2x2) {"));

  LibertyHeader header = small_header();
  header.templates["constraint_template_2x2"].indices[0][1] = 20.000001;
  std::string text = write_flop(flop_rows(), nullptr, header);
  EXPECT_TRUE(has(text, "rise_constraint (constraint_template_2x2_2) {"));
  EXPECT_FALSE(has(text, "rise_constraint (constraint_template_2x2) {"));
}

TEST(LibertyWriter, NewGridGetsSizedName) {
  LibertyHeader header = small_header();
  header.templates.clear();
  std::vector<LedgerRow> rows;
  for (const LedgerRow& row : flop_rows())
    if (row.timing_type != "rising_edge") rows.push_back(row);
  std::vector<double> slews = {5, 10, 20};
  std::vector<double> loads = {0.72, 1.44};
  for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
    add_table(rows, "QN", "rising_edge", table, slews, loads, {{1, 2}, {3, 4}, {5, 6}});

  std::string text = write_flop(rows, nullptr, header);
  EXPECT_TRUE(has(text, "  lu_table_template (delay_template_3x2) {\n"
                        "    variable_1 : input_net_transition;\n"
                        "    variable_2 : total_output_net_capacitance;\n"
                        "    index_1 (\"5, 10, 20\");\n    index_2 (\"0.72, 1.44\");\n  }\n"));
  EXPECT_EQ(occurrences(text, "(delay_template_3x2) {"), 5u);
  EXPECT_EQ(occurrences(text, "(constraint_template_2x2) {"), 5u);
}

TEST(LibertyWriter, AreaLimit) {
  std::vector<LedgerRow> rows = flop_rows();
  EXPECT_TRUE(has(write_cell_library(small_header(), flop(), CellSize{0.001, 0.001}, rows,
                                     "pushout10", generator, nullptr),
                  "    area : 1e-06;\n"));
  EXPECT_THROW(write_cell_library(small_header(), flop(), CellSize{0, 0.27}, rows, "pushout10",
                                  generator, nullptr),
               InputError);
}

TEST(LibertyWriter, GarbledNamesThrow) {
  std::vector<LedgerRow> rows = flop_rows();
  EXPECT_THROW(write_cell_library(small_header(), flop(), flop_size, rows, "push out", generator,
                                  nullptr),
               InputError);
  EXPECT_THROW(write_cell_library(small_header(), flop(), flop_size, rows, "", generator, nullptr),
               InputError);
  EXPECT_THROW(write_cell_library(small_header(), flop(), flop_size, rows, "pushout10",
                                  "ledger */ x", nullptr),
               InputError);
}

TEST(LibertyWriter, GarbledCellConfigThrows) {
  std::vector<LedgerRow> rows = flop_rows();

  CellConfig cell = flop();
  cell.arcs[1].pin = "Q";
  EXPECT_THROW(write_flop(rows, nullptr, small_header(), cell), InputError);

  cell = flop();
  cell.arcs[0].kind = "constraint";
  EXPECT_THROW(write_flop(rows, nullptr, small_header(), cell), InputError);

  cell = flop();
  cell.arcs.push_back(cell.arcs[2]);
  EXPECT_THROW(write_flop(rows, nullptr, small_header(), cell), InputError);

  cell = flop();
  cell.storage = "latch";
  EXPECT_THROW(write_flop(rows, nullptr, small_header(), cell), InputError);

  cell = flop();
  cell.storage_variables = {"IQN"};
  EXPECT_THROW(write_flop(rows, nullptr, small_header(), cell), InputError);

  cell = flop();
  cell.pins[2].function.clear();
  EXPECT_THROW(write_flop(rows, nullptr, small_header(), cell), InputError);

  cell = flop();
  cell.pins[1].direction = "inout";
  EXPECT_THROW(write_flop(rows, nullptr, small_header(), cell), InputError);
}

// OpenSTA

TEST(LibertyWriter, StaReadsWrittenAndMergedLibraries) {
  std::string dir = scratch_dir();
  std::string first = dir + "/flop_x1.lib";
  std::string second = dir + "/flop_x2.lib";
  std::string merged = dir + "/merged.lib";

  save(first, write_flop(flop_rows(), nullptr));
  CellConfig larger = flop();
  larger.name = "DFFHQNx2_ASAP7_75t_R";
  save(second, write_cell_library(small_header(), larger, CellSize{1.188, 0.27}, flop_rows(),
                                  "pushout10", generator, nullptr));
  save(merged, merge_libraries({first, second}, "pushout_ledger_pushout10", "pushout merge 0.1"));

  expect_sta_reads(first, 1);
  expect_sta_reads(merged, 2);
  std::filesystem::remove_all(dir);
}

TEST(LibertyWriter, StaReadsLibraryOnShippedHeader) {
  LibertyHeader header = read_liberty_header(shipped_liberty);
  std::vector<LedgerRow> rows;
  add_flop_capacitances(rows);
  std::vector<double> slews = {5, 10, 20, 40, 80, 160, 320};
  std::vector<double> loads = {0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08};
  std::vector<std::vector<double>> values(7, std::vector<double>(7));
  for (std::size_t i = 0; i < 7; ++i)
    for (std::size_t j = 0; j < 7; ++j) values[i][j] = 40 + 2.5 * i + 4.0 * j;
  for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
    add_table(rows, "QN", "rising_edge", table, slews, loads, values);
  for (const char* type : {"setup_rising", "hold_rising"})
    for (const char* table : {"rise_constraint", "fall_constraint"})
      add_table(rows, "D", type, table, slews, slews, values);

  std::string text = write_cell_library(header, flop(), flop_size, rows, "pushout10", generator,
                                        nullptr);
  EXPECT_TRUE(has(text, "rise_constraint (constraint_template_7x7) {"));
  EXPECT_TRUE(has(text, "cell_rise (delay_template_7x7) {"));
  EXPECT_TRUE(has(text, "  voltage_map (GND, 0);\n"));

  std::string dir = scratch_dir();
  std::string path = dir + "/shipped_header.lib";
  save(path, text);
  expect_sta_reads(path, 1);
  std::filesystem::remove_all(dir);
}

TEST(LibertyMerge, StaReadsMergedLibraryWithRenamedTemplates) {
  // The x1 flop writes constraint_template_2x2 and _2; the x2 flop writes the same _2, its own
  // constraint_template_2x2 and a delay_template_2x2 for twice the loads
  LibertyHeader header = small_header();
  header.templates.clear();
  std::vector<LedgerRow> x1_rows = flop_rows();
  for (LedgerRow& row : x1_rows)
    if (row.timing_type == "hold_rising" && row.index_2 == 20) row.index_2 = 40;
  std::vector<LedgerRow> x2_rows = flop_rows();
  for (LedgerRow& row : x2_rows) {
    if (row.timing_type == "setup_rising" && row.index_2 == 20) row.index_2 = 80;
    if (row.timing_type == "hold_rising" && row.index_2 == 20) row.index_2 = 40;
    if (row.timing_type == "rising_edge") row.index_2 *= 2;
  }
  CellConfig larger = flop();
  larger.name = "DFFHQNx2_ASAP7_75t_R";

  std::string dir = scratch_dir();
  std::string first = dir + "/flop_x1.lib";
  std::string second = dir + "/flop_x2.lib";
  std::string merged = dir + "/merged.lib";
  save(first, write_flop(x1_rows, nullptr, header));
  save(second, write_cell_library(header, larger, CellSize{1.188, 0.27}, x2_rows, "pushout10",
                                  generator, nullptr));
  std::string text =
      merge_libraries({first, second}, "pushout_ledger_pushout10", "pushout merge 0.1");
  save(merged, text);

  EXPECT_EQ(occurrences(text, "lu_table_template ("), 5u) << text;
  EXPECT_TRUE(has(template_text(text, "constraint_template_2x2_3"), "index_2 (\"5, 80\");"))
      << text;
  EXPECT_TRUE(has(template_text(text, "delay_template_2x2_2"), "index_2 (\"1.44, 2.88\");"))
      << text;
  std::string x1 = cell_text(text, "DFFHQNx1_ASAP7_75t_R");
  EXPECT_TRUE(has(timing_group(x1, "setup_rising"), "rise_constraint (constraint_template_2x2) {"));
  EXPECT_TRUE(
      has(timing_group(x1, "hold_rising"), "rise_constraint (constraint_template_2x2_2) {"));
  EXPECT_TRUE(has(x1, "cell_rise (delay_template_2x2) {"));
  std::string x2 = cell_text(text, "DFFHQNx2_ASAP7_75t_R");
  EXPECT_TRUE(
      has(timing_group(x2, "setup_rising"), "rise_constraint (constraint_template_2x2_3) {"));
  EXPECT_TRUE(
      has(timing_group(x2, "setup_rising"), "fall_constraint (constraint_template_2x2_3) {"));
  EXPECT_TRUE(
      has(timing_group(x2, "hold_rising"), "rise_constraint (constraint_template_2x2_2) {"));
  for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
    EXPECT_TRUE(has(x2, std::string(table) + " (delay_template_2x2_2) {")) << table;

  expect_sta_reads(merged, 2);
  std::filesystem::remove_all(dir);
}

// Rows of every table of the cell on the given grids, with made-up values
std::vector<LedgerRow> grid_rows(const CellConfig& cell, const std::vector<double>& loads,
                                 const std::vector<double>& related_slews) {
  std::vector<double> slews = {5, 10, 20, 40, 80, 160, 320};
  auto values = [&](const std::vector<double>& second) {
    std::vector<std::vector<double>> table(slews.size(), std::vector<double>(second.size()));
    for (std::size_t i = 0; i < slews.size(); ++i)
      for (std::size_t j = 0; j < second.size(); ++j) table[i][j] = 40 + 2.5 * i + 4.0 * j;
    return table;
  };
  std::vector<LedgerRow> rows;
  add_flop_capacitances(rows);
  for (const ArcConfig& arc : cell.arcs) {
    bool delay = arc.kind == "delay";
    const std::vector<double>& second = delay ? loads : related_slews;
    std::vector<std::string> tables =
        delay ? std::vector<std::string>{"cell_rise", "rise_transition", "cell_fall",
                                         "fall_transition"}
              : std::vector<std::string>{"rise_constraint", "fall_constraint"};
    for (const std::string& table : tables)
      add_table(rows, arc.pin, arc.timing_type, table, slews, second, values(second), arc.related_pin);
  }
  return rows;
}

TEST(LibertyMerge, KitHeadersOfBothFlavoursAgree) {
  // The x1 flop is written on the RVT header and the x2 flop on the LVT header, each with a
  // refined constraint grid of the same size and the x2 flop with twice the kit loads
  CellConfig x1 = flop();
  CellConfig x2 = flop();
  x2.path = "test config of DFFLQNx2_ASAP7_75t_L";
  x2.name = "DFFLQNx2_ASAP7_75t_L";
  x2.clocked_on = "!CLK";
  x2.arcs = {{"delay", "QN", "CLK", "falling_edge", "non_unate"},
             {"constraint", "D", "CLK", "setup_falling", ""},
             {"constraint", "D", "CLK", "hold_falling", ""}};
  std::vector<double> loads = {0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08};
  std::vector<double> doubled = {1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16};

  std::string rvt_text =
      write_cell_library(read_liberty_header(shipped_liberty), x1, flop_size,
                         grid_rows(x1, loads, {5, 10, 20, 30, 40, 80, 160, 320}), "pushout10",
                         generator, nullptr);
  std::string lvt_text =
      write_cell_library(read_liberty_header(shipped_lvt_liberty), x2, CellSize{1.134, 0.27},
                         grid_rows(x2, doubled, {5, 10, 20, 40, 60, 80, 160, 320}), "pushout10",
                         generator, nullptr);

  // Written headers, line by line
  std::vector<std::string> rvt_header = written_header(rvt_text);
  std::vector<std::string> lvt_header = written_header(lvt_text);
  EXPECT_GT(rvt_header.size(), 20u);
  std::string differences;
  for (std::size_t i = 0; i < std::max(rvt_header.size(), lvt_header.size()); ++i) {
    std::string rvt = i < rvt_header.size() ? rvt_header[i] : "(none)";
    std::string lvt = i < lvt_header.size() ? lvt_header[i] : "(none)";
    if (rvt != lvt) differences += "RVT \"" + rvt + "\", LVT \"" + lvt + "\"\n";
  }
  EXPECT_EQ(differences, "");

  // Merged, with the LVT flop's differing grids renamed
  std::string dir = scratch_dir();
  std::string first = dir + "/rvt_x1.lib";
  std::string second = dir + "/lvt_x2.lib";
  std::string merged = dir + "/merged.lib";
  save(first, rvt_text);
  save(second, lvt_text);
  std::string text =
      merge_libraries({first, second}, "pushout_ledger_pushout10", "pushout merge 0.1");
  save(merged, text);

  EXPECT_TRUE(has(template_text(text, "constraint_template_7x8"),
                  "index_2 (\"5, 10, 20, 30, 40, 80, 160, 320\");"))
      << text;
  EXPECT_TRUE(has(template_text(text, "constraint_template_7x8_2"),
                  "index_2 (\"5, 10, 20, 40, 60, 80, 160, 320\");"))
      << text;
  EXPECT_TRUE(has(template_text(text, "delay_template_7x7"),
                  "index_2 (\"0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08\");"))
      << text;
  EXPECT_TRUE(has(template_text(text, "delay_template_7x7_2"),
                  "index_2 (\"1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16\");"))
      << text;
  std::string rvt_cell = cell_text(text, "DFFHQNx1_ASAP7_75t_R");
  std::string lvt_cell = cell_text(text, "DFFLQNx2_ASAP7_75t_L");
  EXPECT_EQ(occurrences(rvt_cell, "(constraint_template_7x8) {"), 4u);
  EXPECT_EQ(occurrences(rvt_cell, "(delay_template_7x7) {"), 4u);
  EXPECT_EQ(occurrences(lvt_cell, "(constraint_template_7x8_2) {"), 4u);
  EXPECT_EQ(occurrences(lvt_cell, "(delay_template_7x7_2) {"), 4u);

  expect_sta_reads(merged, 2);
  std::filesystem::remove_all(dir);
}

TEST(LibertyWriter, YosysReadsWrittenLibrary) {
  std::string dir = scratch_dir();
  std::string path = dir + "/flop_x1.lib";
  save(path, write_flop(flop_rows(), nullptr));

  int status = 0;
  std::string output = run("yosys -p 'read_liberty -lib " + path + "; read_liberty " + path + "'",
                           status);
  EXPECT_EQ(status, 0) << output;
  EXPECT_FALSE(has(output, "ERROR")) << output;
  EXPECT_FALSE(has(output, "Warning")) << output;
  EXPECT_EQ(occurrences(output, "Imported 1 cell types"), 2u) << output;
  std::filesystem::remove_all(dir);
}

// Merge

// Merges the pair in both orders, and hands each error message to `check` together with the
// paths in the order of that merge
template <typename Check>
void expect_merge_error_both_orders(const std::string& first, const std::string& second,
                                    Check check) {
  for (bool swapped : {false, true}) {
    std::vector<std::string> paths = swapped ? std::vector<std::string>{second, first}
                                             : std::vector<std::string>{first, second};
    SCOPED_TRACE(paths[0] + " first");
    try {
      merge_libraries(paths, "merged", "pushout merge 0.1");
      FAIL() << "no exception";
    } catch (const InputError& error) {
      check(paths, std::string(error.what()));
    }
  }
}

TEST(LibertyMerge, EqualHeadersMerge) {
  std::string text = merge_libraries({cases + "cell_a.lib", cases + "cell_b.lib"},
                                     "pushout_ledger_pushout10", "pushout merge 0.1");
  EXPECT_EQ(text.substr(0, text.find('\n')),
            "/* Generated by pushout merge 0.1 from 2 cell libraries; do not edit. */");
  EXPECT_TRUE(has(text, "\nlibrary (pushout_ledger_pushout10) {\n  delay_model : table_lookup;\n"));
  EXPECT_EQ(occurrences(text, "time_unit : \"1ps\";"), 1u);
  EXPECT_EQ(occurrences(text, "operating_conditions (PVT_0P7V_25C) {"), 1u);
  EXPECT_EQ(occurrences(text, "lu_table_template (constraint_template_2x2) {"), 1u);
  EXPECT_EQ(occurrences(text, "lu_table_template (delay_template_2x2) {"), 1u);
  EXPECT_EQ(occurrences(text, "library ("), 1u);
  EXPECT_EQ(occurrences(text, "{"), occurrences(text, "}"));

  std::size_t templates = text.find("lu_table_template");
  std::size_t cell_a = text.find("  cell (CELL_A) {\n    area : 0.2916;\n");
  std::size_t cell_b = text.find("  cell (CELL_B) {\n    area : 0.2916;\n");
  ASSERT_NE(cell_a, std::string::npos);
  ASSERT_NE(cell_b, std::string::npos);
  EXPECT_LT(templates, cell_a);
  EXPECT_LT(cell_a, cell_b);
  EXPECT_TRUE(has(text, "timing_type : setup_rising;"));
  EXPECT_TRUE(has(text, "timing_type : hold_rising;"));
  EXPECT_EQ(text.substr(text.size() - 6), "  }\n}\n");
}

TEST(LibertyMerge, SameInputSameOutput) {
  std::vector<std::string> paths = {cases + "cell_a.lib", cases + "cell_b.lib"};
  EXPECT_EQ(merge_libraries(paths, "merged", "pushout merge 0.1"),
            merge_libraries(paths, "merged", "pushout merge 0.1"));
}

TEST(LibertyMerge, DifferingTimeUnitThrows) {
  // Either order names both files and the line
  expect_merge_error_both_orders(
      cases + "cell_a.lib", cases + "cell_b_ns.lib",
      [](const std::vector<std::string>& paths, const std::string& message) {
        EXPECT_TRUE(has(message, paths[1] + ":4:")) << message;
        EXPECT_TRUE(has(message, paths[0] + ":4")) << message;
        EXPECT_TRUE(has(message, "time_unit : \"1ns\";")) << message;
        EXPECT_TRUE(has(message, "time_unit : \"1ps\";")) << message;
      });
}

TEST(LibertyMerge, ExtraHeaderLineThrows) {
  expect_merge_error_both_orders(
      cases + "cell_a.lib", cases + "cell_f_extra_line.lib",
      [](const std::vector<std::string>& paths, const std::string& message) {
        EXPECT_TRUE(has(message, paths[0])) << message;
        EXPECT_TRUE(has(message, paths[1])) << message;
        EXPECT_TRUE(has(message, "slew_derate_from_library : 1;")) << message;
        EXPECT_TRUE(has(message, "the end of the header")) << message;
      });
}

TEST(LibertyMerge, WrittenHeadersThatAgreeMerge) {
  std::string text = merge_libraries({cases + "full_a.lib", cases + "full_b.lib"},
                                     "pushout_ledger_pushout10", "pushout merge 0.1");
  EXPECT_EQ(occurrences(text, "  slew_lower_threshold_pct_rise : 10;\n"), 1u);
  EXPECT_EQ(occurrences(text, "  voltage_map (GND, 0);\n  voltage_map (VDD, 0.7);\n"
                              "  voltage_map (VSS, 0);\n"),
            1u);
  EXPECT_EQ(occurrences(text, "  nom_voltage : 0.7;\n"), 1u);
  EXPECT_EQ(occurrences(text, "  operating_conditions (PVT_0P7V_25C) {\n    process : 1;\n"
                              "    temperature : 25;\n    voltage : 0.7;\n  }\n"),
            1u);
  EXPECT_EQ(occurrences(text, "lu_table_template ("), 1u);
  EXPECT_FALSE(cell_text(text, "CELL_A").empty());
  EXPECT_FALSE(cell_text(text, "CELL_B").empty());
}

TEST(LibertyMerge, DifferingSlewThresholdThrows) {
  expect_merge_error_both_orders(
      cases + "full_a.lib", cases + "full_b_slew.lib",
      [](const std::vector<std::string>& paths, const std::string& message) {
        EXPECT_TRUE(has(message, paths[1] + ":17:")) << message;
        EXPECT_TRUE(has(message, paths[0] + ":17")) << message;
        EXPECT_TRUE(has(message, "slew_lower_threshold_pct_rise : 20;")) << message;
        EXPECT_TRUE(has(message, "slew_lower_threshold_pct_rise : 10;")) << message;
      });
}

TEST(LibertyMerge, DifferingVoltageThrows) {
  struct Case {
    std::string file;
    int line;
    std::string kept;
    std::string changed;
  };
  for (const Case& each : {Case{"full_b_vdd.lib", 11, "voltage_map (VDD, 0.7);",
                                "voltage_map (VDD, 0.8);"},
                           Case{"full_b_nom_voltage.lib", 24, "nom_voltage : 0.7;",
                                "nom_voltage : 0.8;"},
                           Case{"full_b_conditions.lib", 28, "voltage : 0.7;", "voltage : 0.8;"}}) {
    SCOPED_TRACE(each.file);
    expect_merge_error_both_orders(
        cases + "full_b.lib", cases + each.file,
        [&](const std::vector<std::string>& paths, const std::string& message) {
          std::string line = std::to_string(each.line);
          EXPECT_TRUE(has(message, paths[1] + ":" + line + ":")) << message;
          EXPECT_TRUE(has(message, paths[0] + ":" + line)) << message;
          EXPECT_TRUE(has(message, "\"" + each.kept + "\"")) << message;
          EXPECT_TRUE(has(message, "\"" + each.changed + "\"")) << message;
        });
  }
}

TEST(LibertyMerge, DifferingTemplateIsRenamed) {
  // The second file's template is renamed whichever file comes first
  const std::string first_grid = "    index_2 (\"5, 20\");\n";
  const std::string second_grid = "    index_2 (\"5, 40\");\n";
  for (bool swapped : {false, true}) {
    std::string a = cases + "cell_a.lib";
    std::string c = cases + "cell_c_template.lib";
    std::string first_cell = swapped ? "CELL_C" : "CELL_A";
    std::string second_cell = swapped ? "CELL_A" : "CELL_C";
    SCOPED_TRACE(first_cell + " first");
    std::string text = merge_libraries(swapped ? std::vector<std::string>{c, a}
                                               : std::vector<std::string>{a, c},
                                       "merged", "pushout merge 0.1");

    EXPECT_EQ(occurrences(text, "lu_table_template ("), 2u) << text;
    EXPECT_TRUE(has(template_text(text, "constraint_template_2x2"),
                    swapped ? second_grid : first_grid))
        << text;
    EXPECT_TRUE(has(template_text(text, "constraint_template_2x2_2"),
                    swapped ? first_grid : second_grid))
        << text;
    EXPECT_TRUE(has(cell_text(text, first_cell), "rise_constraint (constraint_template_2x2) {"))
        << text;
    EXPECT_TRUE(has(cell_text(text, second_cell),
                    "        rise_constraint (constraint_template_2x2_2) {\n"))
        << text;
    EXPECT_FALSE(has(cell_text(text, second_cell), "(constraint_template_2x2) {")) << text;
    EXPECT_EQ(occurrences(text, "{"), occurrences(text, "}"));
  }
}

TEST(LibertyMerge, RenamedTemplateTakesNoNameOfAnotherFile) {
  // cell_g_suffix.lib has constraint_template_2x2_2 of its own, written by the writer for a
  // second grid, so no other file's template may become constraint_template_2x2_2
  std::string text = merge_libraries(
      {cases + "cell_a.lib", cases + "cell_c_template.lib", cases + "cell_g_suffix.lib"}, "merged",
      "pushout merge 0.1");
  EXPECT_EQ(occurrences(text, "lu_table_template ("), 4u) << text;
  EXPECT_TRUE(has(template_text(text, "constraint_template_2x2"), "\"5, 20\"")) << text;
  EXPECT_TRUE(has(template_text(text, "constraint_template_2x2_2"), "\"5, 40\"")) << text;
  EXPECT_TRUE(has(template_text(text, "constraint_template_2x2_3"), "\"5, 40\"")) << text;
  EXPECT_TRUE(has(template_text(text, "constraint_template_2x2_4"), "\"5, 80\"")) << text;
  EXPECT_TRUE(has(cell_text(text, "CELL_A"), "(constraint_template_2x2) {")) << text;
  EXPECT_TRUE(has(cell_text(text, "CELL_C"), "(constraint_template_2x2_3) {")) << text;
  std::string cell_g = cell_text(text, "CELL_G");
  EXPECT_TRUE(has(cell_g, "rise_constraint (constraint_template_2x2_4) {\n"
                          "          index_1 (\"5, 20\");\n          index_2 (\"5, 80\");"))
      << text;
  EXPECT_TRUE(has(cell_g, "rise_constraint (constraint_template_2x2_2) {\n"
                          "          index_1 (\"5, 20\");\n          index_2 (\"5, 40\");"))
      << text;

  // Reversed, the first free name skips the suffix cell_g_suffix.lib uses
  text = merge_libraries({cases + "cell_g_suffix.lib", cases + "cell_a.lib"}, "merged",
                         "pushout merge 0.1");
  EXPECT_EQ(occurrences(text, "lu_table_template ("), 3u) << text;
  EXPECT_TRUE(has(template_text(text, "constraint_template_2x2_3"), "\"5, 20\"")) << text;
  EXPECT_TRUE(has(cell_text(text, "CELL_A"), "(constraint_template_2x2_3) {")) << text;
  EXPECT_TRUE(has(cell_text(text, "CELL_G"), "(constraint_template_2x2) {")) << text;
  EXPECT_TRUE(has(cell_text(text, "CELL_G"), "(constraint_template_2x2_2) {")) << text;
}

TEST(LibertyMerge, IdenticalTemplatesKeptOnce) {
  std::string text = merge_libraries({cases + "cell_a.lib", cases + "cell_b.lib"}, "merged",
                                     "pushout merge 0.1");
  EXPECT_EQ(occurrences(text, "lu_table_template (constraint_template_2x2) {"), 1u);
  EXPECT_FALSE(has(text, "constraint_template_2x2_2"));
  EXPECT_TRUE(has(cell_text(text, "CELL_B"), "(constraint_template_2x2) {"));

  // A third file with the grid of an earlier renamed template takes that template
  text = merge_libraries(
      {cases + "cell_a.lib", cases + "cell_c_template.lib", cases + "cell_i_template.lib"},
      "merged", "pushout merge 0.1");
  EXPECT_EQ(occurrences(text, "lu_table_template ("), 2u) << text;
  EXPECT_FALSE(has(text, "constraint_template_2x2_3")) << text;
  EXPECT_TRUE(has(cell_text(text, "CELL_C"), "rise_constraint (constraint_template_2x2_2) {"))
      << text;
  EXPECT_TRUE(has(cell_text(text, "CELL_I"), "fall_constraint (constraint_template_2x2_2) {"))
      << text;
}

TEST(LibertyMerge, UndefinedTemplateThrows) {
  // cell_b.lib defines delay_template_2x2, but a table names a template of its own file
  std::string undefined = cases + "cell_h_undefined.lib";
  for (const std::vector<std::string>& paths :
       {std::vector<std::string>{undefined},
        std::vector<std::string>{cases + "cell_a.lib", undefined},
        std::vector<std::string>{undefined, cases + "cell_a.lib"},
        std::vector<std::string>{cases + "cell_b.lib", undefined}}) {
    std::string message = input_error_of([&] { merge_libraries(paths, "merged", "merge"); });
    EXPECT_TRUE(has(message, undefined + ":50:")) << message;
    EXPECT_TRUE(has(message, "delay_template_2x2")) << message;
  }
}

TEST(LibertyMerge, DuplicateCellThrows) {
  try {
    merge_libraries({cases + "cell_a.lib", cases + "cell_b.lib", cases + "cell_a_again.lib"},
                    "merged", "pushout merge 0.1");
    FAIL() << "no exception";
  } catch (const InputError& error) {
    std::string message = error.what();
    EXPECT_TRUE(has(message, cases + "cell_a_again.lib:27:")) << message;
    EXPECT_TRUE(has(message, cases + "cell_a.lib:27")) << message;
    EXPECT_TRUE(has(message, "CELL_A")) << message;
  }
  EXPECT_THROW(merge_libraries({cases + "cell_a.lib", cases + "cell_a.lib"}, "merged", "merge"),
               InputError);
}

TEST(LibertyMerge, MissingFileThrows) {
  EXPECT_THROW(merge_libraries({cases + "cell_a.lib", cases + "nokit_cell.lib"}, "merged", "merge"),
               InputError);
  EXPECT_THROW(merge_libraries({}, "merged", "merge"), InputError);
}

TEST(LibertyMerge, GarbledFileThrows) {
  EXPECT_THROW(merge_libraries({cases + "header_only.lib"}, "merged", "merge"), InputError);
  EXPECT_THROW(
      merge_libraries({cases + "cell_a.lib", cases + "header_only.lib"}, "merged", "merge"),
      InputError);
  EXPECT_THROW(merge_libraries({cases + "cell_d_unclosed.lib"}, "merged", "merge"), InputError);
  EXPECT_THROW(merge_libraries({cases + "cell_e_trailing.lib"}, "merged", "merge"), InputError);
  expect_input_error([] { merge_libraries({cases + "cell_k_twice.lib"}, "merged", "merge"); },
                     cases + "cell_k_twice.lib:27:");
  expect_input_error([] { merge_libraries({cases + "cell_l_unnamed.lib"}, "merged", "merge"); },
                     cases + "cell_l_unnamed.lib:38:");
  expect_input_error([] { merge_libraries({cases + "cell_m_one_line.lib"}, "merged", "merge"); },
                     cases + "cell_m_one_line.lib:38:");
  EXPECT_THROW(merge_libraries({cases + "cell_a.lib"}, "merged library", "merge"), InputError);
  EXPECT_NO_THROW(merge_libraries({cases + "cell_a.lib"}, "merged", "merge"));
}

}  // namespace
}  // namespace pl

namespace pl {
namespace {

const std::string shipped_slvt_liberty =
    "/opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib";

CellConfig latch() {
  CellConfig cell;
  cell.path = "cells/DHLx1_ASAP7_75t_SL.toml";
  cell.name = "DHLx1_ASAP7_75t_SL";
  cell.storage = "latch";
  cell.storage_variables = {"IQ", "IQN"};
  cell.enable = "CLK";
  cell.data_in = "D";
  cell.output = "Q";
  cell.pins = {{"CLK", "input", true, ""}, {"D", "input", false, ""}, {"Q", "output", false, "IQ"}};
  cell.arcs = {{"delay", "Q", "CLK", "rising_edge", "non_unate"},
               {"delay", "Q", "D", "combinational", "positive_unate"},
               {"constraint", "D", "CLK", "setup_falling", ""},
               {"constraint", "D", "CLK", "hold_falling", ""}};
  return cell;
}

const CellSize latch_size{0.81, 0.27};

std::vector<LedgerRow> latch_rows() {
  std::vector<LedgerRow> rows;
  add_flop_capacitances(rows);
  std::vector<double> slews = {5, 20};
  std::vector<double> loads = {0.72, 1.44};
  for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
    add_table(rows, "Q", "rising_edge", table, slews, loads, {{24.25, 26.88}, {27.02, 29.65}});
    add_table(rows, "Q", "combinational", table, slews, loads, {{14.7, 17.37}, {15.9, 18.54}}, "D");
  }
  for (const char* type : {"setup_falling", "hold_falling"})
    for (const char* table : {"rise_constraint", "fall_constraint"})
      add_table(rows, "D", type, table, slews, slews, {{8.5, 9.25}, {10, 11.125}});
  return rows;
}

std::string write_latch(const std::vector<LedgerRow>& rows, const CellConfig& cell = latch(),
                        const LibertyHeader& header = small_header()) {
  return write_cell_library(header, cell, latch_size, rows, "pushout10", generator, nullptr);
}

// Timing group of Q from this related pin
std::string timing_group_from(const std::string& text, const std::string& related_pin) {
  std::size_t related = text.find("related_pin : \"" + related_pin + "\";\n        timing_sense");
  if (related == std::string::npos) return "";
  std::size_t start = text.rfind("timing () {", related);
  std::size_t end = text.find("\n      }\n", related);
  return text.substr(start, end - start);
}

TEST(LibertyWriter, WritesLatchGroupAndCombinationalArc) {
  std::vector<std::string> left_out;
  std::string text =
      write_cell_library(small_header(), latch(), latch_size, latch_rows(), "pushout10", generator, &left_out);
  EXPECT_TRUE(left_out.empty());
  EXPECT_TRUE(has(text, "    latch (IQ,IQN) {\n      enable : \"CLK\";\n      data_in : \"D\";\n    }\n    pin (CLK) {\n"))
      << text;
  EXPECT_FALSE(has(text, "ff ("));
  EXPECT_FALSE(has(text, "clocked_on"));
  EXPECT_FALSE(has(text, "next_state"));
  EXPECT_TRUE(has(text, "      function : \"IQ\";\n"));

  std::string clock = timing_group_from(text, "CLK");
  EXPECT_TRUE(has(clock, "timing_sense : non_unate;\n        timing_type : rising_edge;\n")) << clock;
  EXPECT_TRUE(has(clock, "\"24.25, 26.88\""));
  std::string data = timing_group_from(text, "D");
  EXPECT_TRUE(has(data, "related_pin : \"D\";\n        timing_sense : positive_unate;\n"
                        "        timing_type : combinational;\n        cell_rise (delay_template_2x2) {\n"))
      << data;
  EXPECT_TRUE(has(data, "\"14.7, 17.37\", \\\n            \"15.9, 18.54\""));
  EXPECT_EQ(occurrences(data, "_transition (delay_template_2x2) {"), 2u);
  EXPECT_TRUE(has(timing_group(text, "setup_falling"), "rise_constraint (constraint_template_2x2) {"));
  EXPECT_TRUE(has(timing_group(text, "hold_falling"), "fall_constraint (constraint_template_2x2) {"));
  EXPECT_EQ(occurrences(text, "timing () {"), 4u);
  EXPECT_EQ(occurrences(text, "{"), occurrences(text, "}"));

  // A complement enable is written as it stands
  CellConfig low = latch();
  low.enable = "!CLK";
  EXPECT_TRUE(has(write_latch(latch_rows(), low), "      enable : \"!CLK\";\n"));
}

TEST(LibertyWriter, LatchCombinationalTableLeftOutAlone) {
  std::vector<LedgerRow> rows = latch_rows();
  for (LedgerRow& row : rows)
    if (row.timing_type == "combinational" && row.table == "cell_fall" && row.index_1 == 20 && row.index_2 == 1.44) {
      row.has_value = false;
      row.status = "error: falling output edge incomplete";
    }
  std::vector<std::string> left_out;
  std::string text = write_cell_library(small_header(), latch(), latch_size, rows, "pushout10", generator, &left_out);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0], "Q/combinational/cell_fall: 1 entry without value (error: falling output edge incomplete)");
  EXPECT_FALSE(has(timing_group_from(text, "D"), "cell_fall ("));
  EXPECT_TRUE(has(timing_group_from(text, "CLK"), "cell_fall ("));
}

TEST(LibertyWriter, GarbledLatchThrows) {
  std::vector<LedgerRow> rows = latch_rows();
  EXPECT_NO_THROW(write_latch(rows));
  auto refused = [&](CellConfig cell, const std::string& part) {
    std::string message = error_of<InputError>([&] { write_latch(rows, cell); });
    EXPECT_TRUE(has(message, "cells/DHLx1_ASAP7_75t_SL.toml")) << message;
    EXPECT_TRUE(has(message, part)) << message;
  };

  CellConfig cell = latch();
  cell.enable.clear();
  refused(cell, "latch needs enable and data_in");
  cell = latch();
  cell.data_in.clear();
  refused(cell, "latch needs enable and data_in");
  for (const char* garbled : {"!!CLK", "CLK\"", "!", "CLK & D"}) {
    cell = latch();
    cell.enable = garbled;
    refused(cell, "is garbled");
  }
  cell = latch();
  cell.data_in = "D\"";
  refused(cell, "is garbled");
  cell = latch();
  cell.enable = "EN";
  refused(cell, "latch enable EN is not an input");
  cell = latch();
  cell.data_in = "Q";
  refused(cell, "latch data_in Q is not an input");
  cell = latch();
  cell.clocked_on = "CLK";
  refused(cell, "belong to an ff");
  cell = latch();
  cell.storage_variables = {"IQ"};
  refused(cell, "latch needs exactly 2 storage variables");
  cell = latch();
  cell.storage = "statetable";
  refused(cell, "only ff and latch");

  // The combinational arc runs from data_in, with its sense
  cell = latch();
  cell.arcs[1].timing_sense.clear();
  refused(cell, "Q/D/combinational has no timing_sense");
  cell = latch();
  cell.data_in = "CLK";
  refused(cell, "Q/D/combinational: a combinational arc runs from a latch's data_in");
  cell = latch();
  cell.arcs[1].kind = "constraint";
  cell.arcs[1].pin = "D";
  refused(cell, "D/D/combinational");
}

TEST(LibertyWriter, GarbledFlopWithLatchPartsThrows) {
  std::vector<LedgerRow> rows = flop_rows();
  CellConfig cell = flop();
  cell.enable = "CLK";
  EXPECT_THROW(write_flop(rows, nullptr, small_header(), cell), InputError);
  cell = flop();
  cell.data_in = "D";
  EXPECT_THROW(write_flop(rows, nullptr, small_header(), cell), InputError);

  cell = flop();
  cell.arcs.push_back({"delay", "QN", "D", "combinational", "negative_unate"});
  std::string message = error_of<InputError>([&] { write_flop(rows, nullptr, small_header(), cell); });
  EXPECT_TRUE(has(message, "QN/D/combinational: a combinational arc runs from a latch's data_in")) << message;
}

TEST(LibertyWriter, StaReadsWrittenAndMergedLatchLibraries) {
  std::string dir = scratch_dir() + "/latch";
  std::filesystem::create_directories(dir);
  std::string latch_path = dir + "/latch.lib";
  std::string flop_path = dir + "/flop.lib";
  std::string merged = dir + "/merged.lib";
  save(latch_path, write_latch(latch_rows()));
  save(flop_path, write_flop(flop_rows(), nullptr));
  std::string text = merge_libraries({flop_path, latch_path}, "pushout_ledger_pushout10", "pushout merge 0.1");
  save(merged, text);
  EXPECT_TRUE(has(cell_text(text, "DHLx1_ASAP7_75t_SL"), "    latch (IQ,IQN) {\n")) << text;
  EXPECT_TRUE(has(cell_text(text, "DFFHQNx1_ASAP7_75t_R"), "    ff (IQN,IQNN) {\n")) << text;

  expect_sta_reads(latch_path, 1);
  expect_sta_reads(merged, 2);

  // On the shipped SLVT header with its 7x7 grids
  std::string shipped = dir + "/latch_shipped_header.lib";
  std::vector<double> loads = {0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08};
  std::vector<double> slews = {5, 10, 20, 40, 80, 160, 320};
  std::string shipped_text = write_latch(grid_rows(latch(), loads, slews), latch(), read_liberty_header(shipped_slvt_liberty));
  EXPECT_TRUE(has(timing_group_from(shipped_text, "D"), "cell_rise (delay_template_7x7) {"));
  save(shipped, shipped_text);
  expect_sta_reads(shipped, 1);
  std::filesystem::remove_all(dir);
}

}  // namespace
}  // namespace pl
