#include "ledger/ledger.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "common/error.h"

namespace pl {

namespace {

const char* const kHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,value,runs,cache_hits,status";
constexpr std::size_t kFieldCount = 11;
const char* const kPartPrefix = "# part ";

// Row checks

bool status_known(const std::string& status) {
  return status == "ok" || status.rfind("error:", 0) == 0 || status.rfind("unconverged:", 0) == 0;
}

std::string row_problem(const LedgerRow& row) {
  if (row.group.empty()) return "empty group";
  if (row.pin.empty()) return "empty pin";
  if (row.table.empty()) return "empty table";
  if (!std::isfinite(row.index_1) || !std::isfinite(row.index_2)) return "index is not a finite number";
  if (row.has_value && !std::isfinite(row.value)) return "value is not a finite number";
  if (row.runs < 0) return "negative runs";
  if (row.cache_hits < 0) return "negative cache_hits";
  if (!status_known(row.status))
    return "unknown status '" + row.status + "' (expected ok, error: ... or unconverged: ...)";
  if (row.status == "ok" && !row.has_value) return "status ok but no value";
  if (row.status != "ok" && row.has_value) return "value given with status '" + row.status + "'";
  return "";
}

bool row_less(const LedgerRow& a, const LedgerRow& b) {
  return std::tie(a.group, a.table, a.index_1, a.index_2, a.pin, a.related_pin, a.timing_type) <
         std::tie(b.group, b.table, b.index_1, b.index_2, b.pin, b.related_pin, b.timing_type);
}

void sort_rows(std::vector<LedgerRow>& rows) { std::stable_sort(rows.begin(), rows.end(), row_less); }

// CSV fields

std::vector<std::string> split_csv(const std::string& line, const std::string& path, int number) {
  std::vector<std::string> fields;
  std::string field;
  std::size_t i = 0;
  while (true) {
    field.clear();
    if (i < line.size() && line[i] == '"') {
      ++i;
      while (true) {
        if (i >= line.size()) throw input_error(path, number, "unterminated quoted field");
        if (line[i] == '"') {
          if (i + 1 < line.size() && line[i + 1] == '"') {
            field += '"';
            i += 2;
            continue;
          }
          ++i;
          break;
        }
        field += line[i++];
      }
      if (i < line.size() && line[i] != ',')
        throw input_error(path, number, "text after a closing quote");
    } else {
      while (i < line.size() && line[i] != ',') {
        if (line[i] == '"') throw input_error(path, number, "quote inside an unquoted field");
        field += line[i++];
      }
    }
    fields.push_back(field);
    if (i >= line.size()) break;
    ++i;
  }
  return fields;
}

std::string csv_field(const std::string& text) {
  if (text.find_first_of(",\"") == std::string::npos) return text;
  std::string quoted = "\"";
  for (char c : text) {
    if (c == '"') quoted += '"';
    quoted += c;
  }
  return quoted + "\"";
}

void check_field(const std::string& text, const std::string& column, const std::string& path, int number) {
  if (text.empty()) throw input_error(path, number, column + " is empty");
  if (std::isspace(static_cast<unsigned char>(text.front())))
    throw input_error(path, number, column + " starts with white space: '" + text + "'");
}

double parse_number(const std::string& text, const std::string& column, const std::string& path,
                    int number) {
  check_field(text, column, path, number);
  errno = 0;
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (end != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
    throw input_error(path, number, column + " is not a number: '" + text + "'");
  return value;
}

int parse_count(const std::string& text, const std::string& column, const std::string& path,
                int number) {
  check_field(text, column, path, number);
  errno = 0;
  char* end = nullptr;
  long value = std::strtol(text.c_str(), &end, 10);
  if (end != text.c_str() + text.size() || errno == ERANGE || value < 0 ||
      value > std::numeric_limits<int>::max())
    throw input_error(path, number, column + " is not a count: '" + text + "'");
  return static_cast<int>(value);
}

std::string format_number(const char* format, double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, format, value);
  return buffer;
}

// Ledger body

void strip_cr(std::string& line) {
  if (!line.empty() && line.back() == '\r') line.pop_back();
}

bool blank(const std::string& line) {
  return line.find_first_not_of(" \t") == std::string::npos;
}

std::vector<LedgerRow> read_body(std::istream& in, const std::string& path, int& number,
                                 const std::string* group = nullptr) {
  std::string line;
  if (!std::getline(in, line)) throw input_error(path, number + 1, "missing header line");
  ++number;
  strip_cr(line);
  if (line != kHeader)
    throw input_error(path, number, "wrong header, expected '" + std::string(kHeader) + "'");

  std::vector<LedgerRow> rows;
  while (std::getline(in, line)) {
    ++number;
    strip_cr(line);
    if (blank(line)) continue;

    std::vector<std::string> fields = split_csv(line, path, number);
    if (fields.size() != kFieldCount)
      throw input_error(path, number,
                        std::to_string(fields.size()) + " fields, expected " +
                            std::to_string(kFieldCount));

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

    std::string problem = row_problem(row);
    if (!problem.empty()) throw input_error(path, number, problem);
    if (group && row.group != *group)
      throw input_error(path, number,
                        "row group '" + row.group + "' differs from the part group '" + *group + "'");
    rows.push_back(row);
  }
  if (in.bad()) throw input_error(path, number, "read error");
  return rows;
}

void write_body(std::ostream& out, const std::string& path, std::vector<LedgerRow> rows) {
  sort_rows(rows);
  out << kHeader << '\n';
  for (std::size_t i = 0; i < rows.size(); ++i) {
    LedgerRow row = rows[i];

    // Simulator messages can span lines, but a ledger row must stay on one.
    std::replace(row.status.begin(), row.status.end(), '\n', ' ');
    std::replace(row.status.begin(), row.status.end(), '\r', ' ');

    std::string problem = row_problem(row);
    for (const std::string* text : {&row.group, &row.pin, &row.related_pin, &row.timing_type, &row.table})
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
        << row.runs << ',' << row.cache_hits << ',' << csv_field(row.status) << '\n';
  }
}

// A partly written file only ever exists under a temporary name, so a join running beside
// a job never reads half a part.
void write_file(const std::string& path, const std::string& text) {
  std::filesystem::path target(path);
  std::error_code error;
  if (!target.parent_path().empty()) std::filesystem::create_directories(target.parent_path(), error);

  std::string temporary = path + ".tmp";
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out) throw std::runtime_error("ledger " + path + ": cannot open " + temporary + " for writing");
    out << text;
    out.flush();
    if (!out) throw std::runtime_error("ledger " + path + ": write error");
  }
  std::filesystem::rename(temporary, target, error);
  if (error) throw std::runtime_error("ledger " + path + ": cannot rename " + temporary + ": " + error.message());
}

std::ifstream open_input(const std::string& path) {
  std::error_code error;
  if (!std::filesystem::exists(path, error)) throw input_error(path, 0, "ledger file not found");
  if (std::filesystem::is_directory(path, error)) throw input_error(path, 0, "is a folder, not a ledger file");
  std::ifstream in(path, std::ios::binary);
  if (!in) throw input_error(path, 0, "cannot open ledger file");
  return in;
}

// Part header

bool is_hex(const std::string& text) {
  return !text.empty() && text.find_first_not_of("0123456789abcdef") == std::string::npos;
}

const std::vector<std::string>& part_keys() {
  static const std::vector<std::string> keys = {"cell", "criterion", "group", "measure_hash",
                                                "cell_hash"};
  return keys;
}

std::string part_name(const LedgerPart& part) {
  if (!part.path.empty()) return part.path;
  return "part " + part.group;
}

}  // namespace

std::vector<LedgerRow> read_ledger(const std::string& path) {
  std::ifstream in = open_input(path);
  int number = 0;
  return read_body(in, path, number);
}

void write_ledger(const std::string& path, const std::vector<LedgerRow>& rows) {
  std::ostringstream out;
  write_body(out, path, rows);
  write_file(path, out.str());
}

LedgerPart read_ledger_part(const std::string& path) {
  std::ifstream in = open_input(path);
  LedgerPart part;
  part.path = path;

  std::string line;
  if (!std::getline(in, line)) throw input_error(path, 1, "empty file, expected a '# part' line");
  strip_cr(line);
  if (line.rfind(kPartPrefix, 0) != 0)
    throw input_error(path, 1, "expected '# part cell=... criterion=... group=... measure_hash=... cell_hash=...'");

  std::map<std::string, std::string> values;
  std::istringstream tokens(line.substr(std::string(kPartPrefix).size()));
  std::string token;
  while (tokens >> token) {
    std::size_t equals = token.find('=');
    if (equals == std::string::npos || equals == 0)
      throw input_error(path, 1, "'" + token + "' is not key=value");
    std::string key = token.substr(0, equals);
    if (std::find(part_keys().begin(), part_keys().end(), key) == part_keys().end())
      throw input_error(path, 1, "unknown key '" + key + "' in the part line");
    if (!values.emplace(key, token.substr(equals + 1)).second)
      throw input_error(path, 1, "key '" + key + "' given twice in the part line");
  }
  for (const std::string& key : part_keys()) {
    auto found = values.find(key);
    if (found == values.end() || found->second.empty())
      throw input_error(path, 1, "part line has no " + key);
  }
  part.cell = values["cell"];
  part.criterion = values["criterion"];
  part.group = values["group"];
  part.measure_hash = values["measure_hash"];
  part.cell_hash = values["cell_hash"];
  if (!is_hex(part.measure_hash)) throw input_error(path, 1, "measure_hash is not lowercase hex");
  if (!is_hex(part.cell_hash)) throw input_error(path, 1, "cell_hash is not lowercase hex");

  int number = 1;
  part.rows = read_body(in, path, number, &part.group);
  return part;
}

void write_ledger_part(const std::string& path, const LedgerPart& part) {
  std::ostringstream out;
  out << kPartPrefix;
  const std::vector<const std::string*> values = {&part.cell, &part.criterion, &part.group,
                                                  &part.measure_hash, &part.cell_hash};
  for (std::size_t i = 0; i < values.size(); ++i) {
    const std::string& value = *values[i];
    if (value.empty() || value.find_first_of(" \t\r\n") != std::string::npos)
      throw std::runtime_error("ledger part " + path + ": " + part_keys()[i] + " '" + value +
                               "' is empty or contains white space");
    out << (i ? " " : "") << part_keys()[i] << '=' << value;
  }
  out << '\n';

  for (const LedgerRow& row : part.rows)
    if (row.group != part.group)
      throw std::runtime_error("ledger part " + path + ": row group '" + row.group +
                               "' differs from the part group '" + part.group + "'");
  write_body(out, path, part.rows);
  write_file(path, out.str());
}

std::vector<LedgerRow> join_ledger_parts(const std::vector<LedgerPart>& parts,
                                         const std::vector<std::string>& expected_groups) {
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

  // Rows
  std::vector<LedgerRow> rows;
  std::map<std::tuple<std::string, std::string, std::string, std::string, double, double>,
           const LedgerPart*>
      seen;
  for (const LedgerPart& part : parts) {
    for (const LedgerRow& row : part.rows) {
      if (row.group != part.group)
        throw input_error(part_name(part), 0,
                          "row group " + row.group + " differs from the part group " + part.group);
      auto key = std::make_tuple(row.pin, row.related_pin, row.timing_type, row.table, row.index_1,
                                 row.index_2);
      auto [found, added] = seen.emplace(key, &part);
      if (!added)
        throw input_error(part_name(part), 0,
                          "row " + row.pin + " " + row.related_pin + " " + row.timing_type + " " +
                              row.table + " (" + format_number("%g", row.index_1) + ", " +
                              format_number("%g", row.index_2) + ") is also in " +
                              part_name(*found->second));
      rows.push_back(row);
    }
  }
  sort_rows(rows);
  return rows;
}

}  // namespace pl
