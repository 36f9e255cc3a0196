#include "check/recheck.h"

#include <algorithm>

#include <cmath>
#include <cstdio>

#include "common/error.h"
#include "liberty/writer.h"

namespace pl {

static std::string number(double value, const char* format = "%.4f") {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

static std::string list(const std::vector<double>& values, double scale) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : ", ") + number(value * scale, "%g");
  return text;
}

ConstraintTable library_table(const CellConfig& cell, const LibraryConstraint& stated) {
  ConstraintTable table;
  table.timing_type = stated.timing_type;
  table.pin = stated.pin;
  table.related_pin = stated.related_pin;
  table.data_rising = stated.table == "rise_constraint";
  table.arc_class = constraint_arc_class(cell, stated.timing_type, stated.related_pin);
  return table;
}

std::optional<double> written_entry(const LibraryConstraint& stated, double ps_per_unit, double data_slew,
                                    double clock_slew, std::string* problem) {
  // Which index holds the constrained pin's transition
  const auto& variables = stated.variables;
  bool data_first = variables.size() == 2 && variables[0] == "constrained_pin_transition" &&
                    variables[1] == "related_pin_transition";
  bool data_second = variables.size() == 2 && variables[1] == "constrained_pin_transition" &&
                     variables[0] == "related_pin_transition";
  if (!data_first && !data_second) {
    *problem = "template '" + stated.template_name + "' does not name constrained_pin_transition and "
               "related_pin_transition";
    return std::nullopt;
  }
  const KitTable& values = stated.values;
  if (values.index_1.empty() || values.index_2.empty()) {
    *problem = "table has not two indices";
    return std::nullopt;
  }
  auto find = [&](const std::vector<double>& index, double slew) -> int {
    for (size_t i = 0; i < index.size(); ++i) {
      if (std::abs(index[i] * ps_per_unit - slew) <= 1e-6 * std::max(1.0, std::abs(slew))) return static_cast<int>(i);
    }
    return -1;
  };
  double first = data_first ? data_slew : clock_slew;
  double second = data_first ? clock_slew : data_slew;
  int i = find(values.index_1, first);
  int j = find(values.index_2, second);
  if (i < 0 || j < 0) {
    *problem = "entry " + number(data_slew, "%g") + ":" + number(clock_slew, "%g") +
               " is not on the written grid (index_1 " + list(values.index_1, ps_per_unit) + "; index_2 " +
               list(values.index_2, ps_per_unit) + " ps)";
    return std::nullopt;
  }
  return values.values[i][j] * ps_per_unit;
}

bool recheck_agrees(double written_ps, const EntryResult& fresh, double tolerance_ps, std::string* detail) {
  if (!fresh.ok) {
    // Both quarter-period probes passed, so the stated arc's limit lies beyond the far one
    double far_ps = -fresh.period_ps / 4;
    if (fresh.status == "error: no failing offset within a quarter period" && fresh.period_ps > 0 &&
        written_ps - far_ps > tolerance_ps) {
      *detail = "value outside tolerance " + number(tolerance_ps, "%g") + " ps: written " + number(written_ps) +
                " ps, re-measured limit below " + number(far_ps) + " ps (no failing offset down to a quarter period)";
      return false;
    }
    *detail = "run error: written " + number(written_ps) + " ps, re-measure " + fresh.status;
    return false;
  }
  double difference = fresh.value_ps - written_ps;
  std::string values = "written " + number(written_ps) + " ps, re-measured " + number(fresh.value_ps) +
                       " ps, difference " + number(difference, "%+.4f") + " ps";
  bool agree = std::abs(difference) <= tolerance_ps;
  *detail = agree ? values : "value outside tolerance " + number(tolerance_ps, "%g") + " ps: " + values;
  return agree;
}

static bool is_input(const CellConfig& cell, const std::string& name) {
  for (const auto& pin : cell.pins) {
    if (pin.name == name) return pin.direction == "input";
  }
  return false;
}

RecheckReport recheck_library(const std::string& liberty_path, const CellConfig& cell, const std::string& criterion,
                              const std::vector<RecheckEntry>& entries, double tolerance_ps,
                              const RecheckMeasure& measure, const std::vector<std::string>& omitted_arcs) {
  RecheckReport report;
  auto fail = [&](const std::string& text) {
    report.lines.push_back("FAIL " + criterion + " " + text);
    ++report.misses;
  };

  std::vector<LibraryConstraint> tables;
  double ps_per_unit = 0;
  try {
    ps_per_unit = library_picoseconds(read_liberty_header(liberty_path));
    tables = read_constraint_tables(liberty_path, cell.name);
  } catch (const InputError& error) {
    fail(cell.name + ": " + error.what());
    return report;
  }
  if (tables.empty()) {
    fail(cell.name + ": " + liberty_path + " states no setup or hold table of the cell");
    return report;
  }
  if (entries.empty()) {
    fail(cell.name + ": no entries to re-measure");
    return report;
  }

  // Tables of the description that are neither stated nor left out
  for (const auto& arc : cell.arcs) {
    if (arc.kind != "constraint") continue;
    for (const char* edge : {"rise", "fall"}) {
      std::string table_name = std::string(edge) + "_constraint";
      std::string key = cell.name + "/" + arc.timing_type + "/" + arc.pin + "/" + edge;
      bool stated = std::any_of(tables.begin(), tables.end(), [&](const LibraryConstraint& written) {
        return written.pin == arc.pin && written.related_pin == arc.related_pin &&
               written.timing_type == arc.timing_type && written.table == table_name;
      });
      bool left_out = std::find(omitted_arcs.begin(), omitted_arcs.end(), key) != omitted_arcs.end();
      if (!stated && !left_out) fail(key + ": the library neither states this table nor lists it as left out");
    }
  }

  for (const auto& stated : tables) {
    ConstraintTable table = library_table(cell, stated);
    std::string name = stated.pin + " " + stated.related_pin + " " + stated.timing_type + " " + stated.table + " (" +
                       arc_class_name(table.arc_class) + ")";
    if (!is_input(cell, stated.pin) || !is_input(cell, stated.related_pin)) {
      fail(name + ": " + stated.pin + " or " + stated.related_pin + " is not an input of " + cell.name);
      continue;
    }
    for (const auto& entry : entries) {
      std::string at = name + " " + number(entry.data_slew, "%g") + ":" + number(entry.clock_slew, "%g");
      std::string problem;
      auto written = written_entry(stated, ps_per_unit, entry.data_slew, entry.clock_slew, &problem);
      if (!written) {
        fail(at + " " + problem);
        continue;
      }
      EntryResult fresh = measure(table, entry.data_slew, entry.clock_slew);
      std::string detail;
      bool agree = recheck_agrees(*written, fresh, tolerance_ps, &detail);
      std::string line = criterion + " " + at + " " + detail + " (" + std::to_string(fresh.runs) + " runs, " +
                         std::to_string(fresh.cache_hits) + " cached)";
      if (agree) {
        report.lines.push_back("PASS " + line);
      } else {
        report.lines.push_back("FAIL " + line);
        ++report.misses;
      }
    }
  }
  return report;
}

}  // namespace pl
