#pragma once

#include <map>
#include <string>
#include <vector>

namespace pl {

struct TableTemplate {
  std::string name;
  std::string group;                     // lu_table_template or power_lut_template
  std::vector<std::string> variables;    // variable_1, variable_2, ...
  std::vector<std::vector<double>> indices;
};

struct OperatingConditions {
  std::string name;
  double process = 0;
  double temperature = 0;
  double voltage = 0;
};

// The shipped library's header: everything before its first cell group
struct LibertyHeader {
  std::string path;
  std::string library_name;
  std::map<std::string, std::string> attributes;  // simple attributes, values unquoted
  std::map<std::string, int> attribute_lines;
  std::map<std::string, double> voltage_map;
  double capacitive_load_scale = 1;               // capacitive_load_unit (1,ff)
  std::string capacitive_load_unit = "ff";
  std::vector<OperatingConditions> operating_conditions;
  std::map<std::string, TableTemplate> templates;

  double number(const std::string& attribute) const;  // throws naming the file when absent
  const TableTemplate& table_template(const std::string& name) const;
  const OperatingConditions& default_conditions() const;
};

LibertyHeader read_liberty_header(const std::string& path);

// Values of one timing table of a shipped cell, for comparisons in reports
struct KitTable {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<std::vector<double>> values;  // [index_1][index_2]; a one-axis table is one row
};

// cell / pin / related_pin / timing_type / table name (cell_rise, rise_constraint, ...). The timing
// group is the one whose `when` is the same condition as `when` (compared by truth table, so
// "(!SE * SI)" matches "!SE & SI"), or the one without a `when` when it is empty.
KitTable read_kit_table(const std::string& path, const std::string& cell, const std::string& pin,
                        const std::string& related_pin, const std::string& timing_type,
                        const std::string& table, const std::string& when = "");

// Two Liberty conditions that hold for exactly the same levels of their pins
bool same_condition(const std::string& a, const std::string& b);

// One setup or hold table of a cell as a library states it
struct LibraryConstraint {
  std::string pin;
  std::string related_pin;
  std::string timing_type;
  std::string table;  // rise_constraint or fall_constraint
  std::string template_name;
  std::vector<std::string> variables;  // of its template, empty when it names none
  KitTable values;
  int line = 0;
};

// Every constraint table of one cell, in the library's order; throws naming the file and line
// when the cell is absent or a table is garbled
std::vector<LibraryConstraint> read_constraint_tables(const std::string& path, const std::string& cell);

// One leakage state of a shipped cell: the `when` of a leakage_power group, as the kit writes it
struct KitLeakageState {
  std::string when;
  int line = 0;  // of the when attribute
};

// The states of every leakage_power group of the cell that is related to pg_pin; a group without a
// when (the kit's mean) is not a state. Throws naming the file and line when the cell is absent, a
// group has no related_pg_pin or an empty when, or no group of that pin has a when.
std::vector<KitLeakageState> read_leakage_states(const std::string& path, const std::string& cell,
                                                 const std::string& pg_pin);

}  // namespace pl
