#include "search/context.h"

#include <algorithm>
#include <cstdlib>
#include <filesystem>

#include "common/error.h"

namespace pl {

std::string kit_path(const char* variable, const std::string& tail) {
  const char* root = std::getenv(variable);
  if (!root || !*root) throw InputError(std::string("environment variable ") + variable + " is not set");
  std::string path = std::string(root) + "/" + tail;
  if (!std::filesystem::exists(path)) throw InputError(path + ": no such file (from $" + variable + ")");
  return path;
}

double step_cap_ps(double data_ramp_ps, double clock_ramp_ps) {
  return std::min(kLargestStepPs, kStepRampShare * std::min(data_ramp_ps, clock_ramp_ps));
}

double step_cap_ps(double input_ramp_ps) { return std::min(kLargestStepPs, kStepRampShare * input_ramp_ps); }

double CellContext::fastest_ramp() const {
  double slew = std::min(*std::min_element(constraint_index_1.begin(), constraint_index_1.end()),
                         *std::min_element(constraint_index_2.begin(), constraint_index_2.end()));
  slew = std::min(slew, *std::min_element(delay_index_1.begin(), delay_index_1.end()));
  return ramp(slew);
}

static const TableTemplate& find_template(const LibertyHeader& header, const std::string& first,
                                          const std::string& second) {
  for (const auto& [name, table] : header.templates) {
    if (table.group == "lu_table_template" && table.variables.size() == 2 &&
        table.variables[0] == first && table.variables[1] == second && table.indices.size() == 2) {
      return table;
    }
  }
  throw InputError(header.path + ": no lu_table_template over " + first + " and " + second);
}

CellContext load_cell_context(const std::string& cell_toml) {
  CellContext context;
  context.cell = read_cell_config(cell_toml);
  const auto& cell = context.cell;

  context.liberty_path = kit_path("FLOW_HOME", "platforms/asap7/lib/NLDM/" + cell.liberty);
  context.header = read_liberty_header(context.liberty_path);
  context.netlist = prepare_netlist(kit_path("PDK_ROOT", "asap7/netlist/" + cell.netlist), cell.name);
  context.size = read_lef_size(kit_path("FLOW_HOME", "platforms/asap7/lef/" + cell.lef), cell.name);

  const auto& header = context.header;
  const auto& conditions = header.default_conditions();
  context.setup.vdd = conditions.voltage;
  context.setup.temperature = conditions.temperature;
  if (conditions.process != 1) {
    throw InputError(header.path + ": default operating conditions are not the typical process");
  }
  context.setup.model_path = kit_path("PDK_ROOT", "asap7/models/ngspice/7nm_TT.pm");
  context.setup.osdi_path = kit_path("PDK_ROOT", "asap7/models/osdi/bsimcmg.osdi");

  // Rise and fall thresholds must agree, because one threshold set judges both edges
  double lower = header.number("slew_lower_threshold_pct_rise");
  double upper = header.number("slew_upper_threshold_pct_rise");
  double delay = header.number("input_threshold_pct_rise");
  if (header.number("slew_lower_threshold_pct_fall") != lower ||
      header.number("slew_upper_threshold_pct_fall") != upper ||
      header.number("input_threshold_pct_fall") != delay ||
      header.number("output_threshold_pct_rise") != delay ||
      header.number("output_threshold_pct_fall") != delay) {
    throw InputError(header.path + ": rise and fall thresholds differ, which this tool does not model");
  }
  if (upper <= lower) throw InputError(header.path + ": slew upper threshold is not above the lower");
  context.thresholds = {lower, delay, upper};
  context.ramp_per_slew = header.number("slew_derate_from_library") / ((upper - lower) / 100);

  const auto& constraint =
      find_template(header, "constrained_pin_transition", "related_pin_transition");
  const auto& delay_table = find_template(header, "input_net_transition", "total_output_net_capacitance");
  context.constraint_template = constraint.name;
  context.delay_template = delay_table.name;
  context.constraint_index_1 = constraint.indices[0];
  context.constraint_index_2 = constraint.indices[1];
  context.delay_index_1 = delay_table.indices[0];
  context.delay_index_2 = delay_table.indices[1];

  // The shipped cell's own grids: a x2 cell's loads are twice the template's
  bool delay_read = false;
  bool constraint_read = false;
  for (const auto& arc : cell.arcs) {
    bool delay = arc.kind == "delay";
    KitTable shipped = read_kit_table(context.liberty_path, cell.name, arc.pin, arc.related_pin, arc.timing_type,
                                      delay ? "cell_rise" : "rise_constraint");
    auto& index_1 = delay ? context.delay_index_1 : context.constraint_index_1;
    auto& index_2 = delay ? context.delay_index_2 : context.constraint_index_2;
    if (shipped.index_1.size() < 2 || shipped.index_2.size() < 2)
      throw InputError(context.liberty_path + ": " + cell.name + " " + arc.timing_type + " table of " + arc.pin +
                       " has no two-axis grid");
    bool& read = delay ? delay_read : constraint_read;
    if (read && (index_1 != shipped.index_1 || index_2 != shipped.index_2))
      throw InputError(context.liberty_path + ": " + cell.name + " " + arc.timing_type + " table of " + arc.pin +
                       " has another grid than the cell's other " + arc.kind + " arcs");
    index_1 = shipped.index_1;
    index_2 = shipped.index_2;
    read = true;
  }

  // Pulse widths: the kit's one-axis template over the clock's slew
  if (!cell.pulses.empty()) {
    for (const auto& [name, table] : header.templates)
      if (table.group == "lu_table_template" && table.variables.size() == 1 &&
          table.variables[0] == "constrained_pin_transition" && table.indices.size() == 1) {
        if (!context.pulse_template.empty())
          throw InputError(header.path + ": two lu_table_templates over constrained_pin_transition alone, " +
                           context.pulse_template + " and " + name);
        context.pulse_template = name;
        context.pulse_index = table.indices[0];
      }
    if (context.pulse_template.empty())
      throw InputError(header.path + ": no lu_table_template over constrained_pin_transition alone");
    if (context.pulse_index.size() < 3)
      throw InputError(header.path + ": template " + context.pulse_template + " has fewer than three points");
  }
  return context;
}

}  // namespace pl
