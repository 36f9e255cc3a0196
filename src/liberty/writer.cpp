#include "liberty/writer.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstddef>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>
#include <utility>

#include "common/error.h"

namespace pl {

namespace {

struct ArcKind {
  std::string name;
  std::vector<std::string> tables;
  std::string variable_1;
  std::string variable_2;  // empty for a table over one axis
  bool index_2_is_load;
  std::string template_base;
  bool state_groups;  // a timing group for each side state ahead of the unconditioned one
};

const ArcKind delay_kind{"delay",
                         {"cell_rise", "rise_transition", "cell_fall", "fall_transition"},
                         "input_net_transition",
                         "total_output_net_capacitance",
                         true,
                         "delay_template",
                         false};

const ArcKind constraint_kind{"constraint",
                              {"rise_constraint", "fall_constraint"},
                              "constrained_pin_transition",
                              "related_pin_transition",
                              false,
                              "constraint_template",
                              true};

const ArcKind pulse_kind{"pulse",
                         {"rise_constraint", "fall_constraint"},
                         "constrained_pin_transition",
                         "",
                         false,
                         "mpw_constraint_template",
                         true};

const std::map<std::string, std::string> pulse_tables = {{"high", "rise_constraint"},
                                                         {"low", "fall_constraint"}};
const char* const pulse_timing_type = "min_pulse_width";

const char* const leakage_group = "leakage";
const char* const leakage_table = "leakage_power";

const std::vector<std::string> capacitance_tables = {"capacitance", "rise_capacitance",
                                                     "fall_capacitance"};

const std::vector<std::string> unit_attributes = {"time_unit", "voltage_unit", "current_unit",
                                                  "pulling_resistance_unit",
                                                  "leakage_power_unit"};

const std::vector<std::string> numeric_attributes = {
    "input_threshold_pct_rise",      "input_threshold_pct_fall",
    "output_threshold_pct_rise",     "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",      "nom_process",
    "nom_temperature",               "nom_voltage"};

// pin, related_pin, timing_type, table, when, derived
using TableKey = std::tuple<std::string, std::string, std::string, std::string, std::string, bool>;
using Entries = std::vector<const LedgerRow*>;

struct Table {
  std::string name;
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<std::vector<double>> values;  // [index_1][index_2]
  std::string template_name;
};

// An arc of the description, or the clock's pulse widths as an arc from the clock to itself
struct TimingArc {
  ArcConfig arc;
  const ArcKind* kind;
  std::vector<std::string> tables;
  std::map<std::string, std::string> groups;  // ledger group of a table, where it is fixed
};

struct TimingGroup {
  const ArcConfig* arc;
  const SideState* side;  // none for an unconditioned group
  std::vector<Table> tables;
};

struct TemplateText {
  std::string variable_1;
  std::string variable_2;
  std::vector<double> index_1;
  std::vector<double> index_2;
};

bool contains(const std::vector<std::string>& list, const std::string& item) {
  return std::find(list.begin(), list.end(), item) != list.end();
}

std::string format(const char* pattern, double value) {
  if (value == 0) value = 0;  // prints -0 as 0
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

std::string number(double value) { return format("%.6g", value); }

std::string number_list(const std::vector<double>& values) {
  std::string text;
  for (std::size_t i = 0; i < values.size(); ++i) {
    if (i > 0) text += ", ";
    text += number(values[i]);
  }
  return text;
}

std::string count_of(std::size_t count, const std::string& one, const std::string& many) {
  return std::to_string(count) + " " + (count == 1 ? one : many);
}

bool is_identifier(const std::string& text) {
  if (text.empty()) return false;
  return std::all_of(text.begin(), text.end(), [](unsigned char c) {
    return std::isalnum(c) || c == '_';
  });
}

bool has_quote(const std::string& text) {
  return text.find('"') != std::string::npos || text.find('\n') != std::string::npos;
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool parse_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  while (end && std::isspace(static_cast<unsigned char>(*end))) ++end;
  return end && *end == '\0' && std::isfinite(value);
}

bool same_axis(const std::vector<double>& a, const std::vector<double>& b) {
  if (a.size() != b.size()) return false;
  for (std::size_t i = 0; i < a.size(); ++i) {
    double scale = std::max({1.0, std::fabs(a[i]), std::fabs(b[i])});
    if (std::fabs(a[i] - b[i]) > 1e-9 * scale) return false;
  }
  return true;
}

// Header access

std::string header_name(const LibertyHeader& header) {
  return header.path.empty() ? std::string("library header") : header.path;
}

const std::string& attribute(const LibertyHeader& header, const std::string& name) {
  auto found = header.attributes.find(name);
  if (found == header.attributes.end() || found->second.empty())
    throw input_error(header_name(header), 0, "library attribute " + name + " is missing");
  return found->second;
}

double numeric_attribute(const LibertyHeader& header, const std::string& name) {
  const std::string& text = attribute(header, name);
  double value = 0;
  if (!parse_number(text, value))
    throw input_error(header_name(header), 0,
                      "library attribute " + name + " is not a number: \"" + text + "\"");
  return value;
}

// Picoseconds in one library time unit (time_unit "1ns" gives 1000)
double picoseconds_per_unit(const LibertyHeader& header) {
  const std::string& text = attribute(header, "time_unit");
  char* end = nullptr;
  double scale = std::strtod(text.c_str(), &end);
  std::string suffix = lower(end ? std::string(end) : std::string());
  static const std::map<std::string, double> suffixes = {
      {"fs", 1e-3}, {"ps", 1}, {"ns", 1e3}, {"us", 1e6}};
  auto found = suffixes.find(suffix);
  if (end == text.c_str() || !std::isfinite(scale) || scale <= 0 || found == suffixes.end())
    throw input_error(header_name(header), 0, "time_unit \"" + text + "\" is not understood");
  return scale * found->second;
}

// Femtofarads in one capacitive load unit ((1,pf) gives 1000)
double femtofarads_per_unit(const LibertyHeader& header) {
  static const std::map<std::string, double> units = {{"ff", 1}, {"pf", 1e3}};
  auto found = units.find(lower(header.capacitive_load_unit));
  if (found == units.end() || !std::isfinite(header.capacitive_load_scale) ||
      header.capacitive_load_scale <= 0)
    throw input_error(header_name(header), 0,
                      "capacitive_load_unit (" + number(header.capacitive_load_scale) + "," +
                          header.capacitive_load_unit + ") is not understood");
  return header.capacitive_load_scale * found->second;
}

std::string header_text(const LibertyHeader& header) {
  std::ostringstream out;
  out << "  delay_model : table_lookup;\n";
  for (const std::string& name : unit_attributes) {
    const std::string& value = attribute(header, name);
    if (has_quote(value))
      throw input_error(header_name(header), 0, "library attribute " + name + " is garbled");
    out << "  " << name << " : \"" << value << "\";\n";
  }
  out << "  capacitive_load_unit (" << number(header.capacitive_load_scale) << ","
      << lower(header.capacitive_load_unit) << ");\n";

  for (const char* rail : {"VDD", "VSS"})
    if (!header.voltage_map.count(rail))
      throw input_error(header_name(header), 0, std::string("voltage_map has no ") + rail);
  for (const auto& [name, voltage] : header.voltage_map) {
    if (!is_identifier(name) || !std::isfinite(voltage))
      throw input_error(header_name(header), 0, "voltage_map entry " + name + " is garbled");
    out << "  voltage_map (" << name << ", " << number(voltage) << ");\n";
  }

  // Printed like every other number, so equal values give equal lines in every cell library
  for (const std::string& name : numeric_attributes)
    out << "  " << name << " : " << number(numeric_attribute(header, name)) << ";\n";

  const std::string& default_conditions = attribute(header, "default_operating_conditions");
  bool default_found = false;
  for (const OperatingConditions& conditions : header.operating_conditions) {
    if (!is_identifier(conditions.name))
      throw input_error(header_name(header), 0,
                        "operating_conditions name \"" + conditions.name + "\" is garbled");
    out << "  operating_conditions (" << conditions.name << ") {\n"
        << "    process : " << number(conditions.process) << ";\n"
        << "    temperature : " << number(conditions.temperature) << ";\n"
        << "    voltage : " << number(conditions.voltage) << ";\n"
        << "  }\n";
    default_found = default_found || conditions.name == default_conditions;
  }
  if (!default_found)
    throw input_error(header_name(header), 0,
                      "default_operating_conditions " + default_conditions +
                          " names no operating_conditions group");
  out << "  default_operating_conditions : " << default_conditions << ";\n";
  return out.str();
}

// Cell checks

void check_sides(const CellConfig& cell, const std::string& label,
                 const std::vector<SideState>& sides) {
  std::set<std::string> whens;
  for (const SideState& side : sides) {
    if (side.when.empty() || side.sdf_cond.empty())
      throw input_error(cell.path, 0, label + " has a side state without when or sdf_cond");
    if (has_quote(side.when) || has_quote(side.sdf_cond))
      throw input_error(cell.path, 0,
                        label + ": side state \"" + side.when + "\" contains a quote");
    if (!whens.insert(side.when).second)
      throw input_error(cell.path, 0, label + ": side state \"" + side.when + "\" appears twice");
  }
}

void check_cell(const CellConfig& cell) {
  auto fail = [&](const std::string& what) { return input_error(cell.path, 0, what); };

  if (!is_identifier(cell.name)) throw fail("cell name \"" + cell.name + "\" is garbled");
  bool latch = cell.storage == "latch";
  if (cell.storage != "ff" && !latch)
    throw fail("storage kind \"" + cell.storage + "\" is not supported, only ff and latch");
  if (cell.storage_variables.size() != 2)
    throw fail(cell.storage + " needs exactly 2 storage variables, has " +
               std::to_string(cell.storage_variables.size()));
  for (const std::string& variable : cell.storage_variables)
    if (!is_identifier(variable)) throw fail("storage variable \"" + variable + "\" is garbled");
  std::string enable_pin;
  if (latch) {
    if (cell.enable.empty() || cell.data_in.empty()) throw fail("latch needs enable and data_in");
    enable_pin = cell.enable.front() == '!' ? cell.enable.substr(1) : cell.enable;
    if (!is_identifier(enable_pin)) throw fail("latch enable \"" + cell.enable + "\" is garbled");
    if (!is_identifier(cell.data_in)) throw fail("latch data_in \"" + cell.data_in + "\" is garbled");
    if (!cell.clocked_on.empty() || !cell.next_state.empty())
      throw fail("latch has clocked_on or next_state, which belong to an ff");
  } else {
    if (cell.clocked_on.empty() || cell.next_state.empty())
      throw fail("ff needs clocked_on and next_state");
    if (has_quote(cell.clocked_on) || has_quote(cell.next_state))
      throw fail("ff clocked_on or next_state contains a quote");
    if (!cell.enable.empty() || !cell.data_in.empty())
      throw fail("ff has enable or data_in, which belong to a latch");
  }

  std::set<std::string> names;
  for (const PinConfig& pin : cell.pins) {
    if (!is_identifier(pin.name)) throw fail("pin name \"" + pin.name + "\" is garbled");
    if (!names.insert(pin.name).second) throw fail("pin " + pin.name + " appears twice");
    if (pin.direction != "input" && pin.direction != "output")
      throw fail("pin " + pin.name + " has direction \"" + pin.direction +
                 "\", expected input or output");
    if (pin.direction == "output" && pin.function.empty())
      throw fail("output pin " + pin.name + " has no function");
    if (has_quote(pin.function)) throw fail("function of pin " + pin.name + " contains a quote");
  }

  auto direction_of = [&](const std::string& name) -> std::string {
    for (const PinConfig& pin : cell.pins)
      if (pin.name == name) return pin.direction;
    return "";
  };

  // The storage's own pins
  if (latch) {
    if (direction_of(enable_pin) != "input")
      throw fail("latch enable " + enable_pin + " is not an input of the cell");
    if (direction_of(cell.data_in) != "input")
      throw fail("latch data_in " + cell.data_in + " is not an input of the cell");
  }

  std::set<std::tuple<std::string, std::string, std::string>> arcs;
  for (const ArcConfig& arc : cell.arcs) {
    std::string label = arc.pin + "/" + arc.related_pin + "/" + arc.timing_type;
    if (arc.kind != delay_kind.name && arc.kind != constraint_kind.name)
      throw fail("arc " + label + " has kind \"" + arc.kind + "\", expected delay or constraint");
    std::string expected = arc.kind == delay_kind.name ? "output" : "input";
    if (direction_of(arc.pin) != expected)
      throw fail("arc " + label + ": pin " + arc.pin + " is not an " + expected + " of the cell");
    if (direction_of(arc.related_pin) != "input")
      throw fail("arc " + label + ": related pin " + arc.related_pin +
                 " is not an input of the cell");
    if (!is_identifier(arc.timing_type)) throw fail("arc " + label + " has a garbled timing_type");
    if (!arc.timing_sense.empty() && !is_identifier(arc.timing_sense))
      throw fail("arc " + label + " has a garbled timing_sense");
    if (!arcs.emplace(arc.pin, arc.related_pin, arc.timing_type).second)
      throw fail("arc " + label + " appears twice");
    if (arc.timing_type == "combinational") {
      if (arc.kind != delay_kind.name || !latch || arc.related_pin != cell.data_in)
        throw fail("arc " + label + ": a combinational arc runs from a latch's data_in to an output");
      if (arc.timing_sense.empty()) throw fail("arc " + label + " has no timing_sense");
    }
    check_sides(cell, "arc " + label, arc.sides);
  }

  for (const PulseConfig& pulse : cell.pulses) {
    std::string label = "pulse width of " + pulse.pin;
    if (direction_of(pulse.pin) != "input")
      throw fail(label + ": " + pulse.pin + " is not an input of the cell");
    if (pulse.widths.empty()) throw fail(label + " has no width");
    std::set<std::string> widths;
    for (const std::string& width : pulse.widths) {
      if (!pulse_tables.count(width))
        throw fail(label + ": width \"" + width + "\" is neither high nor low");
      if (!widths.insert(width).second) throw fail(label + ": width " + width + " appears twice");
    }
    check_sides(cell, label, pulse.sides);
  }
}

const SideState* side_named(const ArcConfig& arc, const std::string& when) {
  for (const SideState& side : arc.sides)
    if (side.when == when) return &side;
  return nullptr;
}

const ArcKind& kind_of(const ArcConfig& arc) {
  return arc.kind == delay_kind.name ? delay_kind : constraint_kind;
}

// The description's arcs in its order, then the pulse widths when the library states them
std::vector<TimingArc> timing_arcs(const CellConfig& cell, bool pulse_width) {
  std::vector<TimingArc> arcs;
  for (const ArcConfig& arc : cell.arcs)
    arcs.push_back({arc, &kind_of(arc), kind_of(arc).tables, {}});
  if (!pulse_width) return arcs;

  for (const PulseConfig& pulse : cell.pulses) {
    TimingArc item{{pulse_kind.name, pulse.pin, pulse.pin, pulse_timing_type, "", pulse.sides},
                   &pulse_kind, {}, {}};
    for (const std::string& table : pulse_kind.tables)
      for (const std::string& width : pulse.widths)
        if (pulse_tables.at(width) == table) {
          item.tables.push_back(table);
          item.groups[table] = pulse.group(width);
        }
    arcs.push_back(std::move(item));
  }
  return arcs;
}

// Why the row fits no table of the cell, or empty when it fits one
std::string stray_problem(const std::vector<TimingArc>& arcs, const CellConfig& cell,
                          const CellParts& parts, const LedgerRow& row) {
  if (row.timing_type.empty() && row.related_pin.empty() &&
      contains(capacitance_tables, row.table)) {
    if (!row.when.empty() || row.derived()) return "a capacitance row has no side state";
    for (const PinConfig& pin : cell.pins)
      if (pin.name == row.pin && pin.direction == "input") return "";
    return "belongs to no input pin of the cell";
  }
  if (row.timing_type == pulse_timing_type && !parts.pulse_width)
    return "is a pulse-width row, but the library is written without the pulse widths";
  for (const TimingArc& item : arcs) {
    const ArcConfig& arc = item.arc;
    if (arc.pin != row.pin || arc.related_pin != row.related_pin ||
        arc.timing_type != row.timing_type || !contains(item.tables, row.table))
      continue;
    auto group = item.groups.find(row.table);
    if (group != item.groups.end() && row.group != group->second)
      return "belongs to group " + group->second + ", not " + row.group;
    if (item.kind->variable_2.empty() && row.index_2 != 0)
      return "has index_2 " + number(row.index_2) + ", but its table has one axis, so index_2 is 0";
    if (arc.sides.empty())
      return row.when.empty() && !row.derived() ? "" : "names a side state, but the arc lists none";
    if (!row.when.empty() && row.derived())
      return "gives both when and set_by, so it is neither measured nor derived";
    const std::string& state = row.derived() ? row.set_by : row.when;
    if (state.empty())
      return "gives neither when nor set_by, but the arc is measured in side states";
    if (!side_named(arc, state))
      return "names side state \"" + state + "\", which the arc does not list";
    return "";
  }
  return "belongs to no arc of the cell";
}

std::string describe(const LedgerRow& row) {
  std::string text = "group " + row.group + ", pin " + row.pin + ", related_pin " +
                     row.related_pin + ", timing_type " + row.timing_type + ", table " + row.table;
  if (!row.when.empty()) text += ", when \"" + row.when + "\"";
  if (row.derived()) text += ", set_by \"" + row.set_by + "\"";
  return text;
}

// Why a leakage row is garbled or not wanted, or empty when it fits the cell
std::string leakage_problem(const CellConfig& cell, const CellParts& parts, const LedgerRow& row) {
  if (!parts.leakage) return "is a leakage row, but the library is written without leakage";
  if (row.group != leakage_group || !row.pin.empty() || !row.related_pin.empty() ||
      !row.timing_type.empty())
    return std::string("a leakage row has group ") + leakage_group +
           " and no pin, related_pin or timing_type";
  if (row.derived()) return "a leakage row is measured, never derived (set_by)";
  if (row.when.empty()) return "a leakage row names its state in when";
  if (has_quote(row.when)) return "when contains a quote";
  BoolExpr condition;
  try {
    condition = BoolExpr::parse(row.when);
  } catch (const std::invalid_argument& failure) {
    return "when is not a Liberty condition: " + std::string(failure.what());
  }
  for (const std::string& name : condition.names())
    if (std::none_of(cell.pins.begin(), cell.pins.end(),
                     [&](const PinConfig& pin) { return pin.name == name; }))
      return "when names " + name + ", which is not a pin of the cell";
  return "";
}

// Why an entry cannot be written, or empty when it can
std::string entry_problem(const LedgerRow& row) {
  if (!row.has_value) return "without value";
  if (!status_has_value(row.status)) return "not ok";
  if (!std::isfinite(row.value)) return "with a value that is not finite";
  return "";
}

std::string status_text(const LedgerRow& row) {
  return row.status.empty() ? std::string("no status") : row.status;
}

// Fills the table from its entries; returns why it cannot be written, or empty
std::string fill_table(const Entries& entries, const std::string& where, Table& table) {
  if (entries.empty()) return "no ledger rows";

  std::set<double> firsts;
  std::set<double> seconds;
  std::map<std::pair<double, double>, const LedgerRow*> grid;
  for (const LedgerRow* row : entries) {
    if (!std::isfinite(row->index_1) || !std::isfinite(row->index_2))
      throw InputError(where + ": an entry has an index that is not a finite number");
    if (!grid.emplace(std::make_pair(row->index_1, row->index_2), row).second)
      throw InputError(where + ": two entries at index_1 " + number(row->index_1) +
                       ", index_2 " + number(row->index_2));
    firsts.insert(row->index_1);
    seconds.insert(row->index_2);
  }

  // Problems, with the first example of each
  std::map<std::string, std::pair<std::size_t, std::string>> problems;
  std::size_t holes = 0;
  std::string first_hole;
  table.index_1.assign(firsts.begin(), firsts.end());
  table.index_2.assign(seconds.begin(), seconds.end());
  table.values.assign(table.index_1.size(), std::vector<double>(table.index_2.size(), 0));
  for (std::size_t i = 0; i < table.index_1.size(); ++i) {
    for (std::size_t j = 0; j < table.index_2.size(); ++j) {
      auto found = grid.find({table.index_1[i], table.index_2[j]});
      if (found == grid.end()) {
        if (holes++ == 0)
          first_hole = "index_1 " + number(table.index_1[i]) + ", index_2 " +
                       number(table.index_2[j]);
        continue;
      }
      const LedgerRow& row = *found->second;
      std::string problem = entry_problem(row);
      if (problem.empty()) {
        table.values[i][j] = row.value;
        continue;
      }
      auto& [count, example] = problems[problem];
      if (count++ == 0) example = status_text(row);
    }
  }

  std::vector<std::string> reasons;
  for (const auto& [problem, tally] : problems)
    reasons.push_back(count_of(tally.first, "entry", "entries") + " " + problem + " (" +
                      tally.second + ")");
  if (holes > 0)
    reasons.push_back(count_of(holes, "hole", "holes") + " in the " +
                      std::to_string(table.index_1.size()) + "x" +
                      std::to_string(table.index_2.size()) + " grid (first at " + first_hole +
                      ")");

  std::string reason;
  for (const std::string& part : reasons) reason += (reason.empty() ? "" : "; ") + part;
  return reason;
}

std::string point_text(double index_1, double index_2) {
  return "index_1 " + number(index_1) + ", index_2 " + number(index_2);
}

// Throws unless the unconditioned entries and those of every side state lie on one grid, and
// each unconditioned entry is the largest side-state value at its point and names in set_by a
// state that gives it. Where a side state has no value, the entry has none and names such a state.
void check_derived(const std::string& where,
                   const std::vector<std::pair<const SideState*, const Entries*>>& states,
                   const Entries& derived) {
  using Point = std::pair<double, double>;
  auto by_point = [&](const Entries& list, const std::string& name) {
    std::map<Point, const LedgerRow*> points;
    for (const LedgerRow* row : list)
      if (!points.emplace(Point(row->index_1, row->index_2), row).second)
        throw InputError(where + ": two " + name + " entries at " +
                         point_text(row->index_1, row->index_2));
    return points;
  };

  std::vector<std::string> missing;
  for (const auto& [side, list] : states)
    if (list->empty()) missing.push_back("\"" + side->when + "\"");
  if (derived.empty())
    throw InputError(where + ": rows of side states but no unconditioned rows derived from them "
                     "(set_by), so the table that STA uses without a condition is missing");
  if (missing.size() == states.size())
    throw InputError(where + ": unconditioned rows (set_by) but no rows of the side states they "
                     "are derived from");
  if (!missing.empty()) {
    std::string names;
    for (const std::string& name : missing) names += (names.empty() ? "" : ", ") + name;
    throw InputError(where + ": no rows with when " + names +
                     ", although the unconditioned rows are derived from every side state");
  }

  auto unconditioned = by_point(derived, "unconditioned");
  std::vector<std::map<Point, const LedgerRow*>> measured;
  for (const auto& [side, list] : states) {
    measured.push_back(by_point(*list, "\"" + side->when + "\""));
    for (const auto& [point, row] : measured.back())
      if (!unconditioned.count(point))
        throw InputError(where + ": entry at " + point_text(point.first, point.second) +
                         " with when \"" + side->when + "\" has no unconditioned entry");
  }

  for (const auto& [point, entry] : unconditioned) {
    std::string at = where + ": unconditioned entry at " + point_text(point.first, point.second);
    const LedgerRow* largest = nullptr;
    const LedgerRow* gap = nullptr;
    const LedgerRow* setter = nullptr;
    for (std::size_t k = 0; k < states.size(); ++k) {
      auto found = measured[k].find(point);
      if (found == measured[k].end())
        throw InputError(at + " has no entry with when \"" + states[k].first->when + "\"");
      const LedgerRow* row = found->second;
      if (row->when == entry->set_by) setter = row;
      if (!row->has_value) {
        if (!gap) gap = row;
      } else if (!largest || row->value > largest->value) {
        largest = row;
      }
    }
    if (!setter) throw InputError(at + " names \"" + entry->set_by + "\", which gives no entry");
    if (gap && entry->has_value)
      throw InputError(at + " has a value, but side state \"" + gap->when + "\" has none");
    if (gap && setter->has_value)
      throw InputError(at + " has no value but names \"" + entry->set_by +
                       "\", which has one, instead of a side state without value such as \"" +
                       gap->when + "\"");
    if (gap) continue;
    if (!entry->has_value || entry->value != largest->value || setter->value != largest->value)
      throw InputError(at + " gives " + (entry->has_value ? number(entry->value) : "no value") +
                       " from \"" + entry->set_by + "\", but the larger side state is \"" +
                       largest->when + "\" with " + number(largest->value));
  }
}

void scale(std::vector<double>& values, double divisor) {
  for (double& value : values) value /= divisor;
}

class TemplateNames {
 public:
  explicit TemplateNames(const LibertyHeader& header) : header_(header) {}

  std::string name_for(const ArcKind& kind, const Table& table) {
    auto key = std::make_tuple(kind.name, table.index_1, table.index_2);
    auto known = names_.find(key);
    if (known != names_.end()) return known->second;

    std::string name = from_header(kind, table);
    if (name.empty()) {
      std::string base = kind.template_base + "_" + std::to_string(table.index_1.size());
      if (!kind.variable_2.empty()) base += "x" + std::to_string(table.index_2.size());
      name = base;
      for (int suffix = 2; header_.templates.count(name) || written_.count(name); ++suffix)
        name = base + "_" + std::to_string(suffix);
    }

    names_[key] = name;
    written_[name] = {kind.variable_1, kind.variable_2, table.index_1, table.index_2};
    return name;
  }

  const std::map<std::string, TemplateText>& written() const { return written_; }

 private:
  std::string from_header(const ArcKind& kind, const Table& table) const {
    for (const auto& [name, candidate] : header_.templates) {
      if (written_.count(name)) continue;
      if (candidate.group != "lu_table_template") continue;
      std::vector<std::string> variables = {kind.variable_1};
      if (!kind.variable_2.empty()) variables.push_back(kind.variable_2);
      if (candidate.variables != variables || candidate.indices.size() != variables.size())
        continue;
      if (same_axis(candidate.indices[0], table.index_1) &&
          (variables.size() == 1 || same_axis(candidate.indices[1], table.index_2)))
        return name;
    }
    return "";
  }

  const LibertyHeader& header_;
  std::map<std::tuple<std::string, std::vector<double>, std::vector<double>>, std::string> names_;
  std::map<std::string, TemplateText> written_;
};

void write_table(std::ostream& out, const Table& table, const std::string& indent) {
  out << indent << table.name << " (" << table.template_name << ") {\n"
      << indent << "  index_1 (\"" << number_list(table.index_1) << "\");\n";
  if (!table.index_2.empty())
    out << indent << "  index_2 (\"" << number_list(table.index_2) << "\");\n";
  out << indent << "  values ( \\\n";
  for (std::size_t i = 0; i < table.values.size(); ++i)
    out << indent << "    \"" << number_list(table.values[i]) << "\""
        << (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
  out << indent << "  );\n" << indent << "}\n";
}

void write_timing_group(std::ostream& out, const TimingGroup& group) {
  const ArcConfig& arc = *group.arc;
  out << "      timing () {\n"
      << "        related_pin : \"" << arc.related_pin << "\";\n";
  if (!arc.timing_sense.empty()) out << "        timing_sense : " << arc.timing_sense << ";\n";
  out << "        timing_type : " << arc.timing_type << ";\n";
  if (group.side)
    out << "        when : \"" << group.side->when << "\";\n"
        << "        sdf_cond : \"" << group.side->sdf_cond << "\";\n";
  for (const Table& table : group.tables) write_table(out, table, "        ");
  out << "      }\n";
}

}  // namespace

double library_picoseconds(const LibertyHeader& header) { return picoseconds_per_unit(header); }

std::string leakage_label() { return table_label("VDD", leakage_group, leakage_table); }

std::string table_label(const std::string& pin, const std::string& timing_type,
                        const std::string& table, const std::string& when) {
  std::string label = pin + "/" + timing_type + "/" + table;
  return when.empty() ? label : label + " when \"" + when + "\"";
}

std::string write_cell_library(const LibertyHeader& header, const CellConfig& cell,
                               const CellSize& size, const std::vector<LedgerRow>& rows,
                               const std::string& criterion, const std::string& generator,
                               std::vector<std::string>* left_out,
                               const std::map<std::string, std::string>& misses,
                               const CellParts& parts) {
  std::vector<std::string> omitted;
  std::string ledger = "ledger of " + cell.name + " (" + criterion + ")";

  // Inputs
  if (!is_identifier(criterion))
    throw InputError("criterion \"" + criterion +
                     "\" must be letters, digits and underscores to name a library");
  if (generator.find("*/") != std::string::npos || generator.find('\n') != std::string::npos)
    throw InputError("generator text \"" + generator + "\" cannot go in a Liberty comment");
  check_cell(cell);
  double area = size.area_um2();
  if (!std::isfinite(area) || area <= 0)
    throw input_error(cell.path, 0, "cell " + cell.name + " has no positive area");

  std::string header_section = header_text(header);
  double time_divisor = picoseconds_per_unit(header);
  double load_divisor = femtofarads_per_unit(header);

  // Rows by table
  std::vector<TimingArc> arcs = timing_arcs(cell, parts.pulse_width);
  std::map<TableKey, Entries> entries;
  std::map<std::string, const LedgerRow*> leakage;
  for (const LedgerRow& row : rows) {
    if (row.table == leakage_table) {
      std::string problem = leakage_problem(cell, parts, row);
      if (!problem.empty()) throw InputError(ledger + ": row (" + describe(row) + ") " + problem);
      if (!leakage.emplace(row.when, &row).second)
        throw InputError(ledger + ": two leakage rows with when \"" + row.when + "\"");
      continue;
    }
    std::string problem = stray_problem(arcs, cell, parts, row);
    if (!problem.empty()) throw InputError(ledger + ": row (" + describe(row) + ") " + problem);
    entries[{row.pin, row.related_pin, row.timing_type, row.table, row.when, row.derived()}]
        .push_back(&row);
  }
  auto entries_of = [&](const TableKey& key) -> const Entries& {
    static const Entries none;
    auto found = entries.find(key);
    return found == entries.end() ? none : found->second;
  };

  // Timing tables, in the order of the cell config
  TemplateNames templates(header);
  std::set<std::string> misses_taken;
  auto miss_of = [&](const std::string& label) -> std::string {
    auto found = misses.find(label);
    if (found == misses.end()) return "";
    misses_taken.insert(label);
    return found->second;
  };
  auto place = [&](const ArcKind& kind, Table table, TimingGroup& group) {
    scale(table.index_1, time_divisor);
    if (kind.variable_2.empty()) {
      // One axis: the ledger's index_2 is 0 throughout, and the values are one line
      std::vector<double> line;
      for (const auto& values : table.values) line.push_back(values.front());
      table.values = {line};
      table.index_2.clear();
    } else {
      scale(table.index_2, kind.index_2_is_load ? load_divisor : time_divisor);
    }
    for (auto& line : table.values) scale(line, time_divisor);
    table.template_name = templates.name_for(kind, table);
    group.tables.push_back(std::move(table));
  };

  std::map<const ArcConfig*, std::vector<TimingGroup>> groups;
  for (const TimingArc& item : arcs) {
    const ArcConfig& arc = item.arc;
    const ArcKind& kind = *item.kind;
    std::vector<TimingGroup>& list = groups[&arc];
    if (kind.state_groups)
      for (const SideState& side : arc.sides) list.push_back({&arc, &side, {}});
    list.push_back({&arc, nullptr, {}});

    for (const std::string& name : item.tables) {
      std::string label = table_label(arc.pin, arc.timing_type, name);
      std::string where = ledger + ": " + label;
      if (arc.sides.empty()) {
        std::string reason = miss_of(label);
        Table table;
        table.name = name;
        if (reason.empty())
          reason = fill_table(entries_of({arc.pin, arc.related_pin, arc.timing_type, name, "", false}),
                              where, table);
        if (reason.empty())
          place(kind, std::move(table), list.back());
        else
          omitted.push_back(label + ": " + reason);
        continue;
      }

      // The side states' tables and the unconditioned one derived from them go together
      const Entries& derived = entries_of({arc.pin, arc.related_pin, arc.timing_type, name, "", true});
      std::vector<std::pair<const SideState*, const Entries*>> states;
      for (const SideState& side : arc.sides)
        states.emplace_back(&side, &entries_of({arc.pin, arc.related_pin, arc.timing_type, name,
                                                side.when, false}));
      if (derived.empty() && std::all_of(states.begin(), states.end(),
                                         [](const auto& state) { return state.second->empty(); })) {
        omitted.push_back(label + ": no ledger rows");
        continue;
      }
      check_derived(where, states, derived);

      std::string reason;
      std::vector<Table> tables;
      auto judge = [&](const SideState* side, const Entries& list_entries) {
        std::string member = table_label(arc.pin, arc.timing_type, name, side ? side->when : "");
        Table table;
        table.name = name;
        std::string problem = miss_of(member);
        if (problem.empty()) problem = fill_table(list_entries, ledger + ": " + member, table);
        if (!problem.empty())
          reason += (reason.empty() ? "" : "; ") +
                    (side ? "when \"" + side->when + "\"" : std::string("unconditioned")) + ": " +
                    problem;
        tables.push_back(std::move(table));
      };
      for (const auto& [side, state_entries] : states) judge(side, *state_entries);
      judge(nullptr, derived);
      if (!reason.empty()) {
        omitted.push_back(label + ": " + reason);
        continue;
      }

      // Delay arcs write only the unconditioned table, the slower side state at every point
      if (kind.state_groups)
        for (std::size_t k = 0; k < states.size(); ++k) place(kind, std::move(tables[k]), list[k]);
      place(kind, std::move(tables.back()), list.back());
    }
  }

  // A miss that names no table would let its table through
  for (const auto& [label, reason] : misses)
    if (!misses_taken.count(label))
      throw InputError(ledger + ": accuracy miss of " + label + " names no table of the cell (" +
                       reason + ")");

  // Pins
  std::ostringstream pins;
  for (const PinConfig& pin : cell.pins) {
    pins << "    pin (" << pin.name << ") {\n"
         << "      direction : " << pin.direction << ";\n";
    if (pin.clock) pins << "      clock : true;\n";
    pins << "      related_power_pin : VDD;\n"
         << "      related_ground_pin : VSS;\n";

    if (pin.direction == "output") {
      pins << "      function : \"" << pin.function << "\";\n";
    } else {
      for (const std::string& name : capacitance_tables) {
        const Entries& found = entries_of({pin.name, "", "", name, "", false});
        std::string label = pin.name + "/" + name;
        if (found.size() > 1)
          throw InputError(ledger + ": " + label + " appears " + std::to_string(found.size()) +
                           " times");
        if (found.empty()) {
          omitted.push_back(label + ": no ledger row");
          continue;
        }
        std::string problem = entry_problem(*found.front());
        if (!problem.empty()) {
          omitted.push_back(label + ": " + problem + " (" + status_text(*found.front()) + ")");
          continue;
        }
        pins << "      " << name << " : " << number(found.front()->value / load_divisor) << ";\n";
      }
    }

    for (const TimingArc& item : arcs) {
      if (item.arc.pin != pin.name) continue;
      for (const TimingGroup& group : groups[&item.arc])
        if (!group.tables.empty()) write_timing_group(pins, group);
    }
    pins << "    }\n";
  }

  // Leakage, every state or none
  std::ostringstream leakage_groups;
  std::string cell_leakage;
  if (parts.leakage && leakage.empty()) omitted.push_back(leakage_label() + ": no ledger rows");
  if (!leakage.empty()) {
    std::string reason;
    double sum = 0;
    for (const auto& [when, row] : leakage) {
      std::string problem = entry_problem(*row);
      if (problem.empty() && row->value < 0) problem = "with a negative value";
      if (!problem.empty())
        reason += (reason.empty() ? "" : "; ") + ("when \"" + when + "\": ") + problem + " (" +
                  status_text(*row) + ")";
      sum += row->value;
      leakage_groups << "    leakage_power () {\n"
                     << "      value : " << number(row->value) << ";\n"
                     << "      when : \"" << when << "\";\n"
                     << "      related_pg_pin : VDD;\n"
                     << "    }\n";
    }
    if (reason.empty()) {
      cell_leakage = number(sum / static_cast<double>(leakage.size()));
    } else {
      omitted.push_back(leakage_label() + ": " + reason);
      leakage_groups.str("");
    }
  }

  // Library
  std::ostringstream out;
  out << "/* Generated by " << generator << " from the ledger; do not edit. */\n"
      << "library (pushout_ledger_" << criterion << "_" << cell.name << ") {\n"
      << header_section;
  for (const auto& [name, text] : templates.written()) {
    out << "  lu_table_template (" << name << ") {\n"
        << "    variable_1 : " << text.variable_1 << ";\n";
    if (!text.variable_2.empty()) out << "    variable_2 : " << text.variable_2 << ";\n";
    out << "    index_1 (\"" << number_list(text.index_1) << "\");\n";
    if (!text.variable_2.empty()) out << "    index_2 (\"" << number_list(text.index_2) << "\");\n";
    out << "  }\n";
  }

  out << "  cell (" << cell.name << ") {\n"
      << "    area : " << format("%.10g", area) << ";\n";
  if (!cell_leakage.empty()) out << "    cell_leakage_power : " << cell_leakage << ";\n";
  out << "    pg_pin (VDD) {\n"
      << "      pg_type : primary_power;\n"
      << "      voltage_name : \"VDD\";\n"
      << "    }\n"
      << "    pg_pin (VSS) {\n"
      << "      pg_type : primary_ground;\n"
      << "      voltage_name : \"VSS\";\n"
      << "    }\n"
      << leakage_groups.str() << "    " << cell.storage << " (" << cell.storage_variables[0] << "," << cell.storage_variables[1]
      << ") {\n";
  if (cell.storage == "latch") {
    out << "      enable : \"" << cell.enable << "\";\n"
        << "      data_in : \"" << cell.data_in << "\";\n";
  } else {
    out << "      clocked_on : \"" << cell.clocked_on << "\";\n"
        << "      next_state : \"" << cell.next_state << "\";\n";
  }
  out << "    }\n" << pins.str() << "  }\n"
      << "}\n";

  if (left_out) left_out->insert(left_out->end(), omitted.begin(), omitted.end());
  return out.str();
}

}  // namespace pl
