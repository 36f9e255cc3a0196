#include <gtest/gtest.h>

#include "test_support.h"

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <set>
#include <sstream>

#include "common/error.h"
#include "kit/lef.h"
#include "kit/liberty_header.h"
#include "kit/netlist.h"

namespace pl {
namespace {

std::string case_path(const std::string& name) { return std::string(PROJECT_ROOT) + "/tests/cases/kit/" + name; }

std::string from_environment(const char* variable, const std::string& fallback) {
  const char* value = std::getenv(variable);
  return value && *value ? value : fallback;
}

std::string kit_netlist() {
  return from_environment("PDK_ROOT", "/opt/pdk") + "/asap7/netlist/asap7sc7p5t_28_R.sp";
}

std::string kit_liberty() {
  return from_environment("FLOW_HOME", "/opt/orfs/flow") +
         "/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib";
}

std::string kit_lef() {
  return from_environment("FLOW_HOME", "/opt/orfs/flow") + "/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef";
}

#define REQUIRE_KIT_FILE(path) \
  ASSERT_TRUE(std::filesystem::exists(path)) << "kit file not installed: " << (path)

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  return lines;
}

// The prepared cell subcircuit alone, from its .subckt line to its .ends
std::vector<std::string> cell_lines(const PreparedNetlist& prepared) {
  std::vector<std::string> lines = lines_of(prepared.text);
  std::vector<std::string> cell;
  bool inside = false;
  for (const std::string& line : lines) {
    std::string lowered = line;
    for (char& c : lowered) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (lowered.rfind(".subckt ", 0) == 0) {
      std::istringstream words(line);
      std::string keyword, name;
      words >> keyword >> name;
      inside = name == prepared.cell;
    }
    if (inside) cell.push_back(line);
    if (inside && lowered.rfind(".ends", 0) == 0) inside = false;
  }
  return cell;
}

std::set<std::string> subckt_names(const std::string& text) {
  std::set<std::string> names;
  for (const std::string& line : lines_of(text)) {
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    for (char& c : keyword) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (keyword == ".subckt") names.insert(name);
  }
  return names;
}

// Netlist preparation

TEST(KitNetlist, SyntheticCellKeepsOnlyItsOwnParasitics) {
  PreparedNetlist prepared = prepare_netlist(case_path("two_cells.sp"), "INVa");

  EXPECT_EQ(prepared.cell, "INVa");
  EXPECT_EQ(prepared.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
  EXPECT_EQ(subckt_names(prepared.text), (std::set<std::string>{"PM_INVa%A", "PM_INVa%Y", "INVa"}));
  EXPECT_EQ(prepared.text.find("PM_INVb"), std::string::npos);
  EXPECT_EQ(prepared.text.find("0.0009f"), std::string::npos);
}

TEST(KitNetlist, SyntheticTransistorsRenamedAndWidthDropped) {
  PreparedNetlist prepared = prepare_netlist(case_path("two_cells.sp"), "INVa");
  std::string text = prepared.text;

  EXPECT_NE(text.find("N0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2 $X=0.071 $Y=0.027\n"), std::string::npos);
  EXPECT_NE(text.find("N1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2\n+ $X=0.071 $Y=0.189\n"), std::string::npos);
  EXPECT_NE(text.find("n2 N_M0_d N_M2_g VSS VSS nmos_rvt L=2e-08\n+ nfin=1 $X=0.125\n+ $Y=0.027\n"),
            std::string::npos);
  EXPECT_EQ(text.find("W="), std::string::npos);
  EXPECT_EQ(text.find("w ="), std::string::npos);
  EXPECT_EQ(text.find("\nM"), std::string::npos);

  // Resistor widths are annotations and stay
  EXPECT_NE(text.find("$w=1.3e-08"), std::string::npos);
}

TEST(KitNetlist, SyntheticContinuedInstanceAndCaseOfSubcktName) {
  PreparedNetlist prepared = prepare_netlist(case_path("two_cells.sp"), "INVa");

  EXPECT_NE(prepared.text.find("x_PM_INVa%A vss A N_M0_g\n+ PM_INVa%A\n"), std::string::npos);
  EXPECT_NE(prepared.text.find(".SUBCKT PM_INVa%Y vss 3 4 1"), std::string::npos);
  EXPECT_NE(prepared.text.find(".ENDS"), std::string::npos);
}

TEST(KitNetlist, SecondCellOfSyntheticFile) {
  PreparedNetlist prepared = prepare_netlist(case_path("two_cells.sp"), "INVb");

  EXPECT_EQ(prepared.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
  EXPECT_EQ(subckt_names(prepared.text), (std::set<std::string>{"PM_INVb%A", "INVb"}));
}

TEST(KitNetlist, KitFlopPrepared) {
  REQUIRE_KIT_FILE(kit_netlist());
  auto start = std::chrono::steady_clock::now();
  PreparedNetlist prepared = prepare_netlist(kit_netlist(), "DFFHQNx1_ASAP7_75t_R");
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  RecordProperty("seconds", std::to_string(seconds));
  EXPECT_LT(seconds, 1.0);

  EXPECT_EQ(prepared.ports, (std::vector<std::string>{"VSS", "VDD", "CLK", "D", "QN"}));
  EXPECT_EQ(prepared.text.find("W="), std::string::npos);
  EXPECT_NE(prepared.text.find("$X="), std::string::npos);

  // Transistors and instances of the cell itself
  std::vector<std::string> cell = cell_lines(prepared);
  ASSERT_FALSE(cell.empty());
  int transistors = 0;
  std::set<std::string> instantiated;
  std::string statement;
  auto finish = [&]() {
    if (statement.rfind("x_PM_", 0) == 0) {
      std::istringstream words(statement);
      std::string word, last;
      while (words >> word) last = word;
      instantiated.insert(last);
    }
    statement.clear();
  };
  for (const std::string& line : cell) {
    if (!line.empty() && line[0] == 'N') ++transistors;
    EXPECT_FALSE(!line.empty() && (line[0] == 'M' || line[0] == 'm')) << line;
    if (!line.empty() && line[0] == '+') {
      statement += " " + line.substr(1);
    } else {
      finish();
      statement = line;
    }
  }
  finish();
  EXPECT_EQ(transistors, 24);

  // Every instantiated parasitic subcircuit is there, and nothing else
  std::set<std::string> defined = subckt_names(prepared.text);
  EXPECT_EQ(instantiated.size(), 15u);
  for (const std::string& name : instantiated) EXPECT_TRUE(defined.count(name)) << name;
  defined.erase("DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(defined, instantiated);
}

TEST(KitNetlist, MissingFileThrows) {
  std::string message = input_error_of([] { prepare_netlist(case_path("absent.sp"), "INVa"); });
  EXPECT_NE(message.find("absent.sp"), std::string::npos) << message;
}

TEST(KitNetlist, WrongCellNameThrows) {
  std::string message = input_error_of([] { prepare_netlist(case_path("two_cells.sp"), "nokit_cell"); });
  EXPECT_NE(message.find("nokit_cell"), std::string::npos) << message;
  EXPECT_NE(message.find("two_cells.sp"), std::string::npos) << message;
}

TEST(KitNetlist, CellNameMatchedExactly) {
  std::string message = input_error_of([] { prepare_netlist(case_path("two_cells.sp"), "inva"); });
  EXPECT_NE(message.find("INVa differs in case"), std::string::npos) << message;
}

TEST(KitNetlist, KitWrongCellNameThrows) {
  REQUIRE_KIT_FILE(kit_netlist());
  std::string message = input_error_of([] { prepare_netlist(kit_netlist(), "nokit_cell"); });
  EXPECT_NE(message.find("nokit_cell"), std::string::npos) << message;
  EXPECT_NE(message.find("asap7sc7p5t_28_R.sp"), std::string::npos) << message;
}

TEST(KitNetlist, SubcktWithoutEndsThrows) {
  std::string message = input_error_of([] { prepare_netlist(case_path("missing_ends.sp"), "INVa"); });
  EXPECT_NE(message.find("missing_ends.sp:3:"), std::string::npos) << message;
  EXPECT_NE(message.find("PM_INVa%A"), std::string::npos) << message;
}

TEST(KitNetlist, UndefinedSubcktThrows) {
  std::string message = input_error_of([] { prepare_netlist(case_path("undefined_parasitics.sp"), "INVa"); });
  EXPECT_NE(message.find("undefined_parasitics.sp:10:"), std::string::npos) << message;
  EXPECT_NE(message.find("PM_INVa%Y"), std::string::npos) << message;
}

// Liberty header

TEST(KitLibertyHeader, SyntheticHeaderRead) {
  LibertyHeader header = read_liberty_header(case_path("header.lib"));

  EXPECT_EQ(header.library_name, "small_SEQ_TT");
  EXPECT_EQ(header.attributes.at("time_unit"), "1ps");
  EXPECT_EQ(header.attributes.at("comment"), "");
  EXPECT_EQ(header.attributes.at("delay_model"), "table_lookup");
  EXPECT_DOUBLE_EQ(header.number("slew_upper_threshold_pct_rise"), 90);
  EXPECT_DOUBLE_EQ(header.voltage_map.at("VDD"), 0.7);
  EXPECT_DOUBLE_EQ(header.voltage_map.at("VSS"), 0);
  EXPECT_DOUBLE_EQ(header.capacitive_load_scale, 1);
  EXPECT_EQ(header.capacitive_load_unit, "ff");
  EXPECT_EQ(header.attributes.count("area"), 0u);
  EXPECT_EQ(header.attributes.count("vih"), 0u);

  ASSERT_EQ(header.operating_conditions.size(), 2u);
  EXPECT_EQ(header.default_conditions().name, "PVT_0P7V_25C");
  EXPECT_DOUBLE_EQ(header.default_conditions().voltage, 0.7);
  EXPECT_DOUBLE_EQ(header.operating_conditions[1].temperature, 100);

  ASSERT_EQ(header.templates.size(), 2u);
  const TableTemplate& constraint = header.table_template("constraint_template_3x3");
  EXPECT_EQ(constraint.group, "lu_table_template");
  EXPECT_EQ(constraint.variables, (std::vector<std::string>{"constrained_pin_transition", "related_pin_transition"}));
  ASSERT_EQ(constraint.indices.size(), 2u);
  EXPECT_EQ(constraint.indices[1], (std::vector<double>{5, 10, 20}));
  EXPECT_EQ(header.table_template("passive_power_template_3x1").group, "power_lut_template");
}

TEST(KitLibertyHeader, KitHeaderRead) {
  REQUIRE_KIT_FILE(kit_liberty());
  LibertyHeader header = read_liberty_header(kit_liberty());

  EXPECT_EQ(header.library_name, "asap7sc7p5t_SEQ_RVT_TT_nldm_220123");
  EXPECT_EQ(header.attributes.at("time_unit"), "1ps");
  EXPECT_EQ(header.attributes.at("date"), "$Date: Sat Jan 22 16:27:05 2022 $");
  EXPECT_DOUBLE_EQ(header.number("input_threshold_pct_rise"), 50);
  EXPECT_DOUBLE_EQ(header.number("slew_lower_threshold_pct_fall"), 10);
  EXPECT_DOUBLE_EQ(header.number("slew_upper_threshold_pct_rise"), 90);
  EXPECT_DOUBLE_EQ(header.number("nom_voltage"), 0.7);
  EXPECT_DOUBLE_EQ(header.voltage_map.at("VDD"), 0.7);
  EXPECT_DOUBLE_EQ(header.voltage_map.at("GND"), 0);
  EXPECT_EQ(header.capacitive_load_unit, "ff");

  const OperatingConditions& conditions = header.default_conditions();
  EXPECT_EQ(conditions.name, "PVT_0P7V_25C");
  EXPECT_DOUBLE_EQ(conditions.process, 1);
  EXPECT_DOUBLE_EQ(conditions.temperature, 25);
  EXPECT_DOUBLE_EQ(conditions.voltage, 0.7);

  EXPECT_EQ(header.templates.size(), 6u);
  const TableTemplate& delay = header.table_template("delay_template_7x7");
  EXPECT_EQ(delay.variables[1], "total_output_net_capacitance");
  EXPECT_EQ(delay.indices[1], (std::vector<double>{0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08}));
  EXPECT_EQ(header.table_template("constraint_template_7x7").indices[0],
            (std::vector<double>{5, 10, 20, 40, 80, 160, 320}));
  EXPECT_EQ(header.table_template("power_template_7x7").group, "power_lut_template");
}

TEST(KitLibertyHeader, NumberOfMissingOrTextAttributeThrows) {
  LibertyHeader header = read_liberty_header(case_path("header.lib"));

  std::string missing = input_error_of([&] { header.number("nom_temperature"); });
  EXPECT_NE(missing.find("header.lib"), std::string::npos) << missing;
  EXPECT_NE(missing.find("nom_temperature"), std::string::npos) << missing;

  std::string text = input_error_of([&] { header.number("time_unit"); });
  EXPECT_NE(text.find("header.lib:8:"), std::string::npos) << text;

  std::string absent = input_error_of([&] { header.table_template("nokit_template"); });
  EXPECT_NE(absent.find("nokit_template"), std::string::npos) << absent;
}

TEST(KitLibertyHeader, DefaultConditionsAbsentThrows) {
  LibertyHeader header = read_liberty_header(case_path("header.lib"));
  header.attributes.erase("default_operating_conditions");
  EXPECT_THROW(header.default_conditions(), InputError);

  header.attributes["default_operating_conditions"] = "PVT_nokit";
  header.attribute_lines["default_operating_conditions"] = 27;
  std::string message = input_error_of([&] { header.default_conditions(); });
  EXPECT_NE(message.find("PVT_nokit"), std::string::npos) << message;
}

TEST(KitLibertyHeader, MissingFileThrows) {
  std::string message = input_error_of([] { read_liberty_header(case_path("absent.lib")); });
  EXPECT_NE(message.find("absent.lib"), std::string::npos) << message;
}

TEST(KitLibertyHeader, TemplateIndexNotNumbersThrows) {
  std::string message = input_error_of([] { read_liberty_header(case_path("bad_index.lib")); });
  EXPECT_NE(message.find("bad_index.lib:7:"), std::string::npos) << message;
  EXPECT_NE(message.find("ten"), std::string::npos) << message;
}

TEST(KitLibertyHeader, UnbalancedBracesThrow) {
  std::string nested = input_error_of([] { read_liberty_header(case_path("unbalanced.lib")); });
  EXPECT_NE(nested.find("unbalanced.lib:10:"), std::string::npos) << nested;
  EXPECT_NE(nested.find("unbalanced braces"), std::string::npos) << nested;

  std::string unclosed = input_error_of([] { read_liberty_header(case_path("unclosed.lib")); });
  EXPECT_NE(unclosed.find("unclosed.lib:1:"), std::string::npos) << unclosed;
  EXPECT_NE(unclosed.find("unbalanced braces"), std::string::npos) << unclosed;
}

// Timing tables of the shipped library

TEST(KitTable, SyntheticTablesRead) {
  KitTable hold = read_kit_table(case_path("header.lib"), "DFFa", "D", "CLK", "hold_rising", "rise_constraint");
  EXPECT_EQ(hold.index_1, (std::vector<double>{5, 10, 20}));
  EXPECT_EQ(hold.index_2, (std::vector<double>{5, 10, 20}));
  EXPECT_DOUBLE_EQ(hold.values[1][2], 6);

  // Indices from the template
  KitTable setup = read_kit_table(case_path("header.lib"), "DFFa", "D", "CLK", "setup_rising", "rise_constraint");
  EXPECT_EQ(setup.index_2, (std::vector<double>{5, 10, 20}));
  EXPECT_DOUBLE_EQ(setup.values[2][0], 17);

  // The cell after a skipped one
  KitTable other = read_kit_table(case_path("header.lib"), "DFFb", "D", "CLK", "setup_rising", "rise_constraint");
  EXPECT_DOUBLE_EQ(other.values[0][0], 21);
}

TEST(KitTable, KitConstraintRead) {
  REQUIRE_KIT_FILE(kit_liberty());
  KitTable setup =
      read_kit_table(kit_liberty(), "DFFHQNx1_ASAP7_75t_R", "D", "CLK", "setup_rising", "rise_constraint");
  ASSERT_EQ(setup.values.size(), 7u);
  ASSERT_EQ(setup.values[2].size(), 7u);
  EXPECT_DOUBLE_EQ(setup.index_1[2], 20);
  EXPECT_DOUBLE_EQ(setup.index_2[3], 40);
  EXPECT_DOUBLE_EQ(setup.values[2][3], 10.6362);

  KitTable hold = read_kit_table(kit_liberty(), "DFFHQNx1_ASAP7_75t_R", "D", "CLK", "hold_rising", "rise_constraint");
  EXPECT_DOUBLE_EQ(hold.values[2][3], -1.38614);

  KitTable delay = read_kit_table(kit_liberty(), "DFFHQNx1_ASAP7_75t_R", "QN", "CLK", "rising_edge", "cell_rise");
  EXPECT_DOUBLE_EQ(delay.index_2[0], 0.72);
  EXPECT_EQ(delay.values.size(), 7u);
}

TEST(KitTable, MissingPartsThrow) {
  std::string path = case_path("header.lib");

  std::string cell = input_error_of([&] { read_kit_table(path, "nokit_cell", "D", "CLK", "setup_rising", "rise_constraint"); });
  EXPECT_NE(cell.find("nokit_cell"), std::string::npos) << cell;
  EXPECT_NE(cell.find("header.lib"), std::string::npos) << cell;

  std::string pin = input_error_of([&] { read_kit_table(path, "DFFa", "SI", "CLK", "setup_rising", "rise_constraint"); });
  EXPECT_NE(pin.find("no pin SI"), std::string::npos) << pin;

  std::string arc = input_error_of([&] { read_kit_table(path, "DFFa", "D", "CLK", "setup_falling", "rise_constraint"); });
  EXPECT_NE(arc.find("setup_falling"), std::string::npos) << arc;
  EXPECT_NE(arc.find("CLK/hold_rising"), std::string::npos) << arc;

  std::string table = input_error_of([&] { read_kit_table(path, "DFFa", "D", "CLK", "setup_rising", "fall_constraint"); });
  EXPECT_NE(table.find("no fall_constraint"), std::string::npos) << table;
}

TEST(KitTable, MissingFileThrows) {
  EXPECT_THROW(read_kit_table(case_path("absent.lib"), "DFFa", "D", "CLK", "setup_rising", "rise_constraint"),
               InputError);
}

TEST(KitTable, KitWrongCellNameThrows) {
  REQUIRE_KIT_FILE(kit_liberty());
  std::string message =
      input_error_of([] { read_kit_table(kit_liberty(), "nokit_cell", "D", "CLK", "setup_rising", "rise_constraint"); });
  EXPECT_NE(message.find("nokit_cell"), std::string::npos) << message;
}

TEST(KitTable, GarbledValuesThrow) {
  std::string message = input_error_of(
      [] { read_kit_table(case_path("garbled_values.lib"), "DFFa", "D", "CLK", "setup_rising", "rise_constraint"); });
  EXPECT_NE(message.find("garbled_values.lib:14:"), std::string::npos) << message;
}

// LEF size

TEST(KitLef, SyntheticSizeRead) {
  CellSize size = read_lef_size(case_path("cells.lef"), "INVa");
  EXPECT_DOUBLE_EQ(size.width_um, 0.162);
  EXPECT_DOUBLE_EQ(size.height_um, 0.27);
}

TEST(KitLef, KitFlopSize) {
  REQUIRE_KIT_FILE(kit_lef());
  CellSize size = read_lef_size(kit_lef(), "DFFHQNx1_ASAP7_75t_R");
  EXPECT_DOUBLE_EQ(size.width_um, 1.08);
  EXPECT_DOUBLE_EQ(size.height_um, 0.27);
  EXPECT_NEAR(size.area_um2(), 0.2916, 1e-12);
}

TEST(KitLef, MissingFileThrows) {
  std::string message = input_error_of([] { read_lef_size(case_path("absent.lef"), "INVa"); });
  EXPECT_NE(message.find("absent.lef"), std::string::npos) << message;
}

TEST(KitLef, WrongCellNameThrows) {
  std::string message = input_error_of([] { read_lef_size(case_path("cells.lef"), "nokit_cell"); });
  EXPECT_NE(message.find("nokit_cell"), std::string::npos) << message;
  EXPECT_NE(message.find("cells.lef"), std::string::npos) << message;
}

TEST(KitLef, KitWrongCellNameThrows) {
  REQUIRE_KIT_FILE(kit_lef());
  std::string message = input_error_of([] { read_lef_size(kit_lef(), "nokit_cell"); });
  EXPECT_NE(message.find("nokit_cell"), std::string::npos) << message;
}

TEST(KitLef, MacroWithoutSizeThrows) {
  std::string message = input_error_of([] { read_lef_size(case_path("cells.lef"), "NOSIZEa"); });
  EXPECT_NE(message.find("cells.lef:20:"), std::string::npos) << message;
  EXPECT_NE(message.find("no SIZE"), std::string::npos) << message;
}

TEST(KitLef, GarbledSizeThrows) {
  std::string message = input_error_of([] { read_lef_size(case_path("cells.lef"), "GARBLEDa"); });
  EXPECT_NE(message.find("cells.lef:29:"), std::string::npos) << message;
}

TEST(KitLef, MacroWithoutEndThrows) {
  std::string message = input_error_of([] { read_lef_size(case_path("cells.lef"), "OPENa"); });
  EXPECT_NE(message.find("no END OPENa"), std::string::npos) << message;
}

}  // namespace
}  // namespace pl
