#include "ledger/ledger.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>
#include <utility>

#include "common/csv.h"
#include "common/error.h"
#include "search/constraint.h"

namespace pl {

namespace {

const char* const kCliff = "cliff";
// The full step, and each retry at half the step before
constexpr int kMaxStepDivisor = 1 << kMaxStepRetries;
const char* const kHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,value,runs,cache_hits,status,step_divisor,"
    "reference,reference_origin,reference_coarse,reference_fine,reference_runs,reference_status,"
    "reference_nonmonotone,when,set_by";
constexpr std::size_t kFieldCount = 21;
// Ledgers written before side states: every table had none
const char* const kSecondHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,value,runs,cache_hits,status,step_divisor,"
    "reference,reference_origin,reference_coarse,reference_fine,reference_runs,reference_status,"
    "reference_nonmonotone";
constexpr std::size_t kSecondFieldCount = 19;
// Ledgers written before entries could be measured again at a finer step, and before the
// reference recorded non-monotone push-out. Each of their constraint entries was measured at
// the full step.
const char* const kFirstHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,value,runs,cache_hits,status,"
    "reference,reference_origin,reference_coarse,reference_fine,reference_runs,reference_status";
constexpr std::size_t kFirstFieldCount = 17;
const char* const kPartPrefix = "# part ";

const char* const kReferenceHeader =
    "when,index_1,index_2,origin,coarse,fine,runs,cache_hits,passfail,pushout,pushout_nonmonotone,status";
constexpr std::size_t kReferenceFieldCount = 12;
const char* const kReferencePrefix = "# reference ";

// Row checks

bool status_known(const std::string& status) {
  return status_has_value(status) || status.rfind("error:", 0) == 0 || status.rfind("unconverged:", 0) == 0;
}

std::optional<bool> parse_yes_no(const std::string& text, const std::string& column, const std::string& path,
                                 int line_number) {
  if (text.empty()) return std::nullopt;
  if (text == "yes") return true;
  if (text == "no") return false;
  throw input_error(path, line_number, column + " is '" + text + "', expected yes, no or empty");
}

std::string yes_no(const std::optional<bool>& value) {
  if (!value) return "";
  return *value ? "yes" : "no";
}

bool starts_with(const std::string& text, const std::string& prefix) {
  return text.rfind(prefix, 0) == 0;
}

std::string entry_text(const std::string& group, double index_1, double index_2) {
  return group + " (" + format_number("%g", index_1) + ", " + format_number("%g", index_2) + ")";
}

bool has_reference_figures(const LedgerRow& row) {
  return row.reference_ps || row.reference_origin_ps || row.reference_coarse_ps ||
         row.reference_fine_ps || row.reference_runs || !row.reference_status.empty() ||
         !row.reference_nonmonotone.empty();
}

// The figures that a ledger part, a non-constraint row and a constraint row may carry
std::string reference_problem(const LedgerRow& row, bool in_part) {
  if (in_part) {
    if (has_reference_figures(row)) return "reference figures in a ledger part, which is written before any sweep";
    return "";
  }
  if (!is_constraint_table(row.table)) {
    if (has_reference_figures(row))
      return "reference figures on a " + row.table + " row, but only constraint rows carry them";
    return "";
  }
  if (row.reference_status.empty()) return "constraint row has no reference figures (reference_status is empty)";

  const std::vector<std::pair<const std::optional<double>*, const char*>> numbers = {
      {&row.reference_ps, "reference"},
      {&row.reference_origin_ps, "reference_origin"},
      {&row.reference_coarse_ps, "reference_coarse"},
      {&row.reference_fine_ps, "reference_fine"}};
  for (const auto& [number, column] : numbers)
    if (*number && !std::isfinite(**number)) return std::string(column) + " is not a finite number";
  if (row.reference_coarse_ps && *row.reference_coarse_ps <= 0) return "reference_coarse is not positive";
  if (row.reference_fine_ps && *row.reference_fine_ps <= 0) return "reference_fine is not positive";
  if (row.reference_runs && *row.reference_runs < 0) return "negative reference_runs";

  if (!row.reference_nonmonotone.empty() && row.reference_nonmonotone != "yes" && row.reference_nonmonotone != "no")
    return "reference_nonmonotone is '" + row.reference_nonmonotone + "', expected yes, no or empty";
  if (row.reference_status == "ok") {
    for (const auto& [number, column] : numbers)
      if (!*number) return "reference_status ok but no " + std::string(column);
    if (!row.reference_runs) return "reference_status ok but no reference_runs";
  } else if (starts_with(row.reference_status, "error:")) {
    if (row.reference_ps)
      return "reference given with reference_status '" + row.reference_status + "'";
    if (!row.reference_nonmonotone.empty())
      return "reference_nonmonotone given with reference_status '" + row.reference_status + "'";
  } else {
    return "unknown reference_status '" + row.reference_status + "' (expected ok or error: ...)";
  }
  return "";
}

std::string row_problem(const LedgerRow& row, bool in_part) {
  if (row.group.empty()) return "empty group";
  // A leakage state belongs to the cell, not to a pin, and is named by its when
  bool leakage = row.table == "leakage_power";
  if (row.pin.empty() && !leakage) return "empty pin";
  if (leakage && row.when.empty()) return "leakage_power row has no when";
  if (row.table.empty()) return "empty table";
  if (!std::isfinite(row.index_1) || !std::isfinite(row.index_2)) return "index is not a finite number";
  if (row.has_value && !std::isfinite(row.value)) return "value is not a finite number";
  if (row.runs < 0) return "negative runs";
  if (!row.set_by.empty() && !row.when.empty()) return "a row with set_by is unconditioned and has no when";
  if (!row.set_by.empty() && in_part) return "set_by in a ledger part, which holds measured rows only";
  if (row.cache_hits < 0) return "negative cache_hits";
  if (!row.set_by.empty() && (row.runs != 0 || row.cache_hits != 0))
    return "an unconditioned row costs no run, but runs or cache_hits is not 0";
  if (!status_known(row.status))
    return "unknown status '" + row.status + "' (expected ok, cliff, error: ... or unconverged: ...)";
  if (status_has_value(row.status) && !row.has_value) return "status " + row.status + " but no value";
  if (!status_has_value(row.status) && row.has_value) return "value given with status '" + row.status + "'";
  if (row.status == kCliff && !is_constraint_table(row.table)) return "status cliff on a " + row.table + " row";
  if (is_constraint_table(row.table)) {
    if (!row.step_divisor) return "constraint row has no step_divisor";
    int divisor = *row.step_divisor;
    if (divisor < 1 || divisor > kMaxStepDivisor || (divisor & (divisor - 1)) != 0)
      return "step_divisor " + std::to_string(divisor) + " is not 1, 2 or 4";
  } else if (row.step_divisor) {
    return "step_divisor on a " + row.table + " row, but only constraint rows carry it";
  }
  return reference_problem(row, in_part);
}

std::string entry_problem(const ReferenceEntry& entry) {
  if (!std::isfinite(entry.index_1) || !std::isfinite(entry.index_2)) return "index is not a finite number";
  const std::vector<std::pair<const std::optional<double>*, const char*>> numbers = {
      {&entry.origin_ps, "origin"},
      {&entry.coarse_ps, "coarse"},
      {&entry.fine_ps, "fine"},
      {&entry.passfail_ps, "passfail"},
      {&entry.pushout_ps, "pushout"}};
  for (const auto& [number, column] : numbers)
    if (*number && !std::isfinite(**number)) return std::string(column) + " is not a finite number";
  if (entry.coarse_ps && *entry.coarse_ps <= 0) return "coarse is not positive";
  if (entry.fine_ps && *entry.fine_ps <= 0) return "fine is not positive";
  if (entry.runs < 0) return "negative runs";
  if (entry.cache_hits < 0) return "negative cache_hits";

  if (entry.status == "ok") {
    for (const auto& [number, column] : numbers)
      if (!*number) return "status ok but no " + std::string(column);
    if (!entry.pushout_nonmonotone) return "status ok but no pushout_nonmonotone";
  } else if (starts_with(entry.status, "error:")) {
    if (entry.passfail_ps) return "passfail given with status '" + entry.status + "'";
    if (entry.pushout_ps) return "pushout given with status '" + entry.status + "'";
    if (entry.pushout_nonmonotone) return "pushout_nonmonotone given with status '" + entry.status + "'";
  } else {
    return "unknown status '" + entry.status + "' (expected ok or error: ...)";
  }
  return "";
}

bool row_less(const LedgerRow& a, const LedgerRow& b) {
  return std::tie(a.group, a.table, a.when, a.index_1, a.index_2, a.pin, a.related_pin, a.timing_type) <
         std::tie(b.group, b.table, b.when, b.index_1, b.index_2, b.pin, b.related_pin, b.timing_type);
}

void sort_rows(std::vector<LedgerRow>& rows) { std::stable_sort(rows.begin(), rows.end(), row_less); }

// Ledger body

std::vector<LedgerRow> read_body(std::istream& in, const std::string& path, int& number,
                                 const std::string* group = nullptr) {
  int format = read_csv_header_of(in, path, number, {kHeader, kSecondHeader, kFirstHeader});
  std::size_t count = format == 0 ? kFieldCount : format == 1 ? kSecondFieldCount : kFirstFieldCount;

  std::vector<LedgerRow> rows;
  std::vector<std::string> fields;
  while (read_csv_row(in, path, number, count, fields)) {
    if (format == 2) {
      bool constraint = is_constraint_table(fields[4]);
      fields.insert(fields.begin() + 11, constraint ? "1" : "");
      fields.push_back("");
    }
    if (format != 0) fields.insert(fields.end(), {"", ""});
    LedgerRow row;
    row.group = fields[0];
    row.pin = fields[1];
    row.related_pin = fields[2];
    row.timing_type = fields[3];
    row.table = fields[4];
    row.index_1 = parse_number(fields[5], "index_1", path, number);
    row.index_2 = parse_number(fields[6], "index_2", path, number);
    row.has_value = !fields[7].empty();
    if (row.has_value) row.value = parse_number(fields[7], "value", path, number);
    row.runs = parse_count(fields[8], "runs", path, number);
    row.cache_hits = parse_count(fields[9], "cache_hits", path, number);
    row.status = fields[10];
    row.step_divisor = parse_optional_count(fields[11], "step_divisor", path, number);
    row.reference_ps = parse_optional_number(fields[12], "reference", path, number);
    row.reference_origin_ps = parse_optional_number(fields[13], "reference_origin", path, number);
    row.reference_coarse_ps = parse_optional_number(fields[14], "reference_coarse", path, number);
    row.reference_fine_ps = parse_optional_number(fields[15], "reference_fine", path, number);
    row.reference_runs = parse_optional_count(fields[16], "reference_runs", path, number);
    row.reference_status = fields[17];
    row.reference_nonmonotone = fields[18];
    row.when = fields[19];
    row.set_by = fields[20];

    std::string problem = row_problem(row, group != nullptr);
    if (!problem.empty()) throw input_error(path, number, problem);
    if (group && row.group != *group)
      throw input_error(path, number,
                        "row group '" + row.group + "' differs from the part group '" + *group + "'");
    rows.push_back(row);
  }
  return rows;
}

void write_body(std::ostream& out, const std::string& path, std::vector<LedgerRow> rows, bool in_part) {
  sort_rows(rows);
  out << kHeader << '\n';
  for (std::size_t i = 0; i < rows.size(); ++i) {
    LedgerRow row = rows[i];
    row.status = one_line(row.status);
    row.reference_status = one_line(row.reference_status);

    std::string problem = row_problem(row, in_part);
    for (const std::string* text : {&row.group, &row.pin, &row.related_pin, &row.timing_type, &row.table,
                                    &row.when, &row.set_by})
      if (text->find_first_of("\r\n") != std::string::npos) problem = "line break in a text field";
    if (!problem.empty())
      throw std::runtime_error("ledger " + path + ": row " + std::to_string(i + 1) + " (" +
                               row.group + " " + row.pin + " " + row.table + "): " + problem);

    // Capacitance is in fF and needs more decimals than the ps values.
    const char* value_format = row.table == "capacitance" ? "%.6f" : "%.4f";
    out << csv_field(row.group) << ',' << csv_field(row.pin) << ',' << csv_field(row.related_pin)
        << ',' << csv_field(row.timing_type) << ',' << csv_field(row.table) << ','
        << format_number("%.10g", row.index_1) << ',' << format_number("%.10g", row.index_2) << ','
        << (row.has_value ? format_number(value_format, row.value) : std::string()) << ','
        << row.runs << ',' << row.cache_hits << ',' << csv_field(row.status) << ','
        << (row.step_divisor ? std::to_string(*row.step_divisor) : std::string()) << ','
        << optional_number("%.4f", row.reference_ps) << ','
        << optional_number("%.4f", row.reference_origin_ps) << ','
        << optional_number("%g", row.reference_coarse_ps) << ','
        << optional_number("%g", row.reference_fine_ps) << ','
        << (row.reference_runs ? std::to_string(*row.reference_runs) : std::string()) << ','
        << csv_field(row.reference_status) << ',' << row.reference_nonmonotone << ',' << csv_field(row.when)
        << ',' << csv_field(row.set_by) << '\n';
  }
}

// Key lines

bool is_hex(const std::string& text) {
  return !text.empty() && text.find_first_not_of("0123456789abcdef") == std::string::npos;
}

const std::vector<std::string>& part_keys() {
  static const std::vector<std::string> keys = {"cell", "criterion", "group", "measure_hash",
                                                "cell_hash"};
  return keys;
}

const std::vector<std::string>& reference_keys() {
  static const std::vector<std::string> keys = {"cell", "group", "measure_hash", "cell_hash"};
  return keys;
}

std::map<std::string, std::string> read_key_line(std::istream& in, const std::string& path,
                                                 const std::string& prefix,
                                                 const std::vector<std::string>& keys,
                                                 const std::string& kind) {
  std::string pattern = prefix;
  for (const std::string& key : keys) pattern += key + "=... ";
  pattern.pop_back();

  std::string line;
  if (!std::getline(in, line)) throw input_error(path, 1, "empty file, expected a '# " + kind + "' line");
  strip_cr(line);
  if (line.rfind(prefix, 0) != 0) throw input_error(path, 1, "expected '" + pattern + "'");

  auto values = parse_key_values(line.substr(prefix.size()), path, 1, keys, {}, kind + " line");
  for (const char* key : {"measure_hash", "cell_hash"})
    if (!is_hex(values[key])) throw input_error(path, 1, std::string(key) + " is not lowercase hex");
  return values;
}

void write_key_line(std::ostream& out, const std::string& path, const std::string& prefix,
                    const std::vector<std::string>& keys,
                    const std::vector<const std::string*>& values, const std::string& kind) {
  out << prefix;
  for (std::size_t i = 0; i < values.size(); ++i) {
    const std::string& value = *values[i];
    if (value.empty() || value.find_first_of(" \t\r\n") != std::string::npos)
      throw std::runtime_error(kind + " " + path + ": " + keys[i] + " '" + value +
                               "' is empty or contains white space");
    out << (i ? " " : "") << keys[i] << '=' << value;
  }
  out << '\n';
}

std::string when_text(const std::string& when) { return when.empty() ? "" : " when \"" + when + "\""; }

std::string part_name(const LedgerPart& part) {
  if (!part.path.empty()) return part.path;
  return "part " + part.group;
}

std::string reference_name(const ReferencePart& part) {
  if (!part.path.empty()) return part.path;
  return "reference part " + part.group;
}

}  // namespace

bool status_has_value(const std::string& status) { return status == "ok" || status == kCliff; }

bool is_constraint_table(const std::string& table) {
  return table == "rise_constraint" || table == "fall_constraint";
}

// Joined ledger

std::vector<LedgerRow> read_ledger(const std::string& path) {
  std::ifstream in = open_input(path, "ledger file");
  int number = 0;
  return read_body(in, path, number);
}

void write_ledger(const std::string& path, const std::vector<LedgerRow>& rows) {
  std::ostringstream out;
  write_body(out, path, rows, false);
  write_via_temporary(path, out.str(), "ledger");
}

// Ledger part

LedgerPart read_ledger_part(const std::string& path) {
  std::ifstream in = open_input(path, "ledger file");
  LedgerPart part;
  part.path = path;

  auto values = read_key_line(in, path, kPartPrefix, part_keys(), "part");
  part.cell = values["cell"];
  part.criterion = values["criterion"];
  part.group = values["group"];
  part.measure_hash = values["measure_hash"];
  part.cell_hash = values["cell_hash"];

  int number = 1;
  part.rows = read_body(in, path, number, &part.group);
  return part;
}

void write_ledger_part(const std::string& path, const LedgerPart& part) {
  std::ostringstream out;
  write_key_line(out, path, kPartPrefix, part_keys(),
                 {&part.cell, &part.criterion, &part.group, &part.measure_hash, &part.cell_hash},
                 "ledger part");

  for (const LedgerRow& row : part.rows)
    if (row.group != part.group)
      throw std::runtime_error("ledger part " + path + ": row group '" + row.group +
                               "' differs from the part group '" + part.group + "'");
  write_body(out, path, part.rows, true);
  write_via_temporary(path, out.str(), "ledger");
}

// Reference part

ReferencePart read_reference_part(const std::string& path) {
  std::ifstream in = open_input(path, "reference part");
  ReferencePart part;
  part.path = path;

  auto values = read_key_line(in, path, kReferencePrefix, reference_keys(), "reference");
  part.cell = values["cell"];
  part.group = values["group"];
  part.measure_hash = values["measure_hash"];
  part.cell_hash = values["cell_hash"];

  int number = 1;
  read_csv_header(in, path, number, kReferenceHeader);

  std::map<std::tuple<std::string, double, double>, int> lines;
  std::vector<std::string> fields;
  while (read_csv_row(in, path, number, kReferenceFieldCount, fields)) {
    ReferenceEntry entry;
    entry.when = fields.front();
    fields.erase(fields.begin());
    entry.index_1 = parse_number(fields[0], "index_1", path, number);
    entry.index_2 = parse_number(fields[1], "index_2", path, number);
    entry.origin_ps = parse_optional_number(fields[2], "origin", path, number);
    entry.coarse_ps = parse_optional_number(fields[3], "coarse", path, number);
    entry.fine_ps = parse_optional_number(fields[4], "fine", path, number);
    entry.runs = parse_count(fields[5], "runs", path, number);
    entry.cache_hits = parse_count(fields[6], "cache_hits", path, number);
    entry.passfail_ps = parse_optional_number(fields[7], "passfail", path, number);
    entry.pushout_ps = parse_optional_number(fields[8], "pushout", path, number);
    entry.pushout_nonmonotone = parse_yes_no(fields[9], "pushout_nonmonotone", path, number);
    entry.status = fields[10];

    std::string problem = entry_problem(entry);
    if (!problem.empty()) throw input_error(path, number, problem);
    auto [found, added] = lines.emplace(std::make_tuple(entry.when, entry.index_1, entry.index_2), number);
    if (!added)
      throw input_error(path, number,
                        "entry " + entry_text(part.group, entry.index_1, entry.index_2) + when_text(entry.when) +
                            " is also on line " + std::to_string(found->second));
    part.entries.push_back(entry);
  }
  return part;
}

void write_reference_part(const std::string& path, const ReferencePart& part) {
  std::ostringstream out;
  write_key_line(out, path, kReferencePrefix, reference_keys(),
                 {&part.cell, &part.group, &part.measure_hash, &part.cell_hash}, "reference part");
  for (const std::string* hash : {&part.measure_hash, &part.cell_hash})
    if (!is_hex(*hash))
      throw std::runtime_error("reference part " + path + ": '" + *hash + "' is not lowercase hex");

  std::vector<ReferenceEntry> entries = part.entries;
  std::stable_sort(entries.begin(), entries.end(), [](const ReferenceEntry& a, const ReferenceEntry& b) {
    return std::tie(a.when, a.index_1, a.index_2) < std::tie(b.when, b.index_1, b.index_2);
  });

  out << kReferenceHeader << '\n';
  for (std::size_t i = 0; i < entries.size(); ++i) {
    ReferenceEntry entry = entries[i];
    entry.status = one_line(entry.status);

    std::string problem = entry_problem(entry);
    if (problem.empty() && i > 0 && entry.when == entries[i - 1].when && entry.index_1 == entries[i - 1].index_1 &&
        entry.index_2 == entries[i - 1].index_2)
      problem = "given twice";
    if (!problem.empty())
      throw std::runtime_error("reference part " + path + ": entry " +
                               entry_text(part.group, entry.index_1, entry.index_2) + ": " + problem);

    if (entry.when.find_first_of("\r\n") != std::string::npos)
      throw std::runtime_error("reference part " + path + ": line break in a when");
    out << csv_field(entry.when) << ',' << format_number("%.10g", entry.index_1) << ','
        << format_number("%.10g", entry.index_2) << ',' << optional_number("%.4f", entry.origin_ps) << ',' << optional_number("%g", entry.coarse_ps)
        << ',' << optional_number("%g", entry.fine_ps) << ',' << entry.runs << ','
        << entry.cache_hits << ',' << optional_number("%.4f", entry.passfail_ps) << ','
        << optional_number("%.4f", entry.pushout_ps) << ',' << yes_no(entry.pushout_nonmonotone) << ','
        << csv_field(entry.status) << '\n';
  }
  write_via_temporary(path, out.str(), "ledger");
}

// Unconditioned rows

std::vector<LedgerRow> unconditioned_rows(const std::vector<LedgerRow>& rows, const std::string& group,
                                          const std::string& table, const std::vector<std::string>& whens) {
  if (whens.size() < 2) throw std::invalid_argument("unconditioned_rows: fewer than two side states");
  using Point = std::pair<double, double>;
  std::vector<std::map<Point, const LedgerRow*>> by_state(whens.size());
  for (const LedgerRow& row : rows) {
    if (row.group != group || row.table != table) continue;
    auto state = std::find(whens.begin(), whens.end(), row.when);
    if (state == whens.end()) {
      if (row.when.empty() && row.derived()) continue;
      throw InputError(group + " " + table + ": row at " + entry_text(group, row.index_1, row.index_2) +
                       " has side state \"" + row.when + "\", which the cell does not list");
    }
    auto& points = by_state[static_cast<std::size_t>(state - whens.begin())];
    if (!points.emplace(Point(row.index_1, row.index_2), &row).second)
      throw InputError(group + " " + table + ": " + entry_text(group, row.index_1, row.index_2) +
                       when_text(row.when) + " is given twice");
  }
  for (std::size_t i = 0; i < whens.size(); ++i) {
    if (by_state[i].empty())
      throw InputError(group + " " + table + ": side state \"" + whens[i] + "\" has no rows");
    for (std::size_t j = 0; j < whens.size(); ++j)
      for (const auto& [point, row] : by_state[i])
        if (!by_state[j].count(point))
          throw InputError(group + " " + table + ": " + entry_text(group, point.first, point.second) +
                           " is measured with \"" + whens[i] + "\" but not with \"" + whens[j] +
                           "\", so the side states do not share one grid");
  }

  std::vector<LedgerRow> derived;
  for (const auto& [point, first] : by_state.front()) {
    const LedgerRow* setter = nullptr;
    for (std::size_t i = 0; i < whens.size(); ++i) {
      const LedgerRow* row = by_state[i].at(point);
      if (!row->has_value) {
        setter = row;  // the first state without a value names the gap
        break;
      }
      if (!setter || row->value > setter->value) setter = row;
    }
    LedgerRow row = *setter;
    row.set_by = setter->when;
    row.when.clear();
    row.runs = 0;
    row.cache_hits = 0;
    if (!setter->has_value) row.status = "error: no value with \"" + setter->when + "\"";
    derived.push_back(row);
  }
  return derived;
}

// Join

std::vector<LedgerRow> join_ledger_parts(const std::vector<LedgerPart>& parts,
                                         const std::vector<std::string>& expected_groups,
                                         const std::vector<ReferencePart>& references) {
  std::set<std::string> expected(expected_groups.begin(), expected_groups.end());
  if (expected.size() != expected_groups.size())
    throw std::invalid_argument("join_ledger_parts: expected groups contain a duplicate");

  // Same cell and criterion
  for (const LedgerPart& part : parts) {
    if (part.cell != parts.front().cell)
      throw input_error(part_name(part), 0,
                        "cell " + part.cell + " differs from cell " + parts.front().cell + " of " +
                            part_name(parts.front()));
    if (part.criterion != parts.front().criterion)
      throw input_error(part_name(part), 0,
                        "criterion " + part.criterion + " differs from criterion " +
                            parts.front().criterion + " of " + part_name(parts.front()));
  }

  // Every group exactly once
  std::map<std::string, const LedgerPart*> by_group;
  for (const LedgerPart& part : parts) {
    if (!expected.count(part.group))
      throw input_error(part_name(part), 0, "unexpected group " + part.group);
    auto [found, added] = by_group.emplace(part.group, &part);
    if (!added)
      throw input_error(part_name(part), 0,
                        "group " + part.group + " also comes from " + part_name(*found->second));
  }
  for (const std::string& group : expected_groups)
    if (!by_group.count(group))
      throw InputError("ledger of " + (parts.empty() ? std::string("the cell") : parts.front().cell) +
                       ": missing part for group " + group);

  // Same code and cell description
  auto check_hash = [&](const std::string& label, std::string LedgerPart::*member) {
    std::map<std::string, std::vector<const LedgerPart*>> holders;
    for (const LedgerPart& part : parts) holders[part.*member].push_back(&part);
    if (holders.size() < 2) return;

    std::size_t most = 0;
    std::size_t ties = 0;
    for (const auto& [hash, list] : holders) {
      if (list.size() > most) {
        most = list.size();
        ties = 1;
      } else if (list.size() == most) {
        ++ties;
      }
    }

    std::string message = "parts differ in " + label + ":";
    if (ties == 1) {
      const std::string* majority = nullptr;
      for (const auto& [hash, list] : holders)
        if (list.size() == most) majority = &hash;
      message = label + " differs from " + *majority + " of the other " + std::to_string(most) +
                " parts, so these are outdated:";
      for (const auto& [hash, list] : holders)
        if (&hash != majority)
          for (const LedgerPart* part : list) message += " " + part_name(*part) + " (" + hash + ")";
    } else {
      for (const auto& [hash, list] : holders)
        for (const LedgerPart* part : list) message += " " + part_name(*part) + " has " + hash + ";";
      message += " rerun the outdated ones";
    }
    throw InputError("ledger of " + parts.front().cell + ": " + message);
  };
  check_hash("measure_hash", &LedgerPart::measure_hash);
  check_hash("cell_hash", &LedgerPart::cell_hash);

  // Reference entries of the same cell, code and cell description
  using EntryKey = std::tuple<std::string, std::string, double, double>;
  std::map<EntryKey, std::pair<const ReferenceEntry*, const ReferencePart*>> reference_of;
  for (const ReferencePart& reference : references) {
    std::string name = reference_name(reference);
    if (!parts.empty()) {
      const LedgerPart& first = parts.front();
      if (reference.cell != first.cell)
        throw input_error(name, 0,
                          "reference part of cell " + reference.cell + ", but the ledger parts are of cell " +
                              first.cell);
      if (reference.measure_hash != first.measure_hash)
        throw input_error(name, 0,
                          "measure_hash " + reference.measure_hash + " differs from " + first.measure_hash +
                              " of the ledger parts, so the reference part is outdated");
      if (reference.cell_hash != first.cell_hash)
        throw input_error(name, 0,
                          "cell_hash " + reference.cell_hash + " differs from " + first.cell_hash +
                              " of the ledger parts, so the reference part is outdated");
    }
    for (const ReferenceEntry& entry : reference.entries) {
      std::string label = entry_text(reference.group, entry.index_1, entry.index_2) + when_text(entry.when);
      std::string problem = entry_problem(entry);
      if (!problem.empty()) throw input_error(name, 0, "reference entry " + label + ": " + problem);
      auto [found, added] = reference_of.emplace(EntryKey(reference.group, entry.when, entry.index_1, entry.index_2),
                                                 std::make_pair(&entry, &reference));
      if (!added)
        throw input_error(name, 0,
                          "reference entry " + label + " is also in " + reference_name(*found->second.second));
    }
  }

  // The sweep gives both criteria; each ledger takes its own
  auto reference_for = [](const LedgerPart& part, const ReferenceEntry& entry) {
    if (part.criterion == "passfail") return entry.passfail_ps;
    if (part.criterion == "pushout") return entry.pushout_ps;
    throw input_error(part_name(part), 0,
                      "criterion " + part.criterion + " is neither passfail nor pushout, so no reference applies");
  };

  // Rows
  std::vector<LedgerRow> rows;
  std::map<std::tuple<std::string, std::string, std::string, std::string, std::string, double, double>,
           const LedgerPart*>
      seen;
  for (const LedgerPart& part : parts) {
    for (const LedgerRow& row : part.rows) {
      if (row.group != part.group)
        throw input_error(part_name(part), 0,
                          "row group " + row.group + " differs from the part group " + part.group);
      std::string label = row.pin + " " + row.related_pin + " " + row.timing_type + " " + row.table +
                          " (" + format_number("%g", row.index_1) + ", " +
                          format_number("%g", row.index_2) + ")" + when_text(row.when);
      auto key = std::make_tuple(row.pin, row.related_pin, row.timing_type, row.table, row.when, row.index_1,
                                 row.index_2);
      auto [found, added] = seen.emplace(key, &part);
      if (!added)
        throw input_error(part_name(part), 0, "row " + label + " is also in " + part_name(*found->second));
      if (has_reference_figures(row))
        throw input_error(part_name(part), 0,
                          "row " + label + " has reference figures, which a ledger part never holds");

      LedgerRow joined = row;
      if (is_constraint_table(row.table)) {
        auto reference = reference_of.find(EntryKey(row.group, row.when, row.index_1, row.index_2));
        if (reference == reference_of.end())
          throw input_error(part_name(part), 0,
                            "no reference entry for " + entry_text(row.group, row.index_1, row.index_2) +
                                when_text(row.when));
        const ReferenceEntry& entry = *reference->second.first;
        joined.reference_ps = reference_for(part, entry);
        joined.reference_origin_ps = entry.origin_ps;
        joined.reference_coarse_ps = entry.coarse_ps;
        joined.reference_fine_ps = entry.fine_ps;
        joined.reference_runs = entry.runs;
        joined.reference_status = entry.status;
        if (part.criterion == "pushout") joined.reference_nonmonotone = yes_no(entry.pushout_nonmonotone);
      }
      rows.push_back(joined);
    }
  }
  sort_rows(rows);
  return rows;
}

}  // namespace pl
