#include "check/pending.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <optional>
#include <set>
#include <sstream>

#include "common/error.h"

namespace pl {

namespace {

const char* const kArcPrefix = "study:arc:";
const char* const kMissPrefix = "study:miss:";
const char* const kAccuracyRule =
    "an accuracy check of a built part never stands on the list; an arc that misses it is left "
    "out and listed as study:arc";
const char* const kAccuracyChecks[] = {"kit_median", "reference", "unseen", "timed_paths"};

bool starts_with(const std::string& text, const std::string& prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

bool is_space(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

bool is_printable(char c) { return c > ' ' && c < 0x7f; }

bool is_identifier(const std::string& text) {
  if (text.empty()) return false;
  return std::all_of(text.begin(), text.end(), [](char c) {
    return std::isalnum(static_cast<unsigned char>(c)) != 0 || c == '_';
  });
}

std::string trim_end(std::string text) {
  while (!text.empty() && is_space(text.back())) text.pop_back();
  return text;
}

std::string hex_byte(char c) {
  char text[8];
  std::snprintf(text, sizeof text, "0x%02X", static_cast<unsigned char>(c));
  return text;
}

std::ifstream open_text(const std::string& path, const std::string& what) {
  if (!std::filesystem::is_regular_file(path)) throw input_error(path, 0, "no " + what + " at this path");
  std::ifstream in(path, std::ios::binary);
  if (!in) throw input_error(path, 0, "cannot open the " + what);
  return in;
}

// Arcs

std::string arc_problem(const std::string& arc) {
  if (arc.empty()) return "empty arc";
  for (char c : arc)
    if (!is_printable(c))
      return "arc '" + arc + "' holds white space or the byte " + hex_byte(c) +
             ", which is not printable ASCII";
  int parts = 1;
  bool empty_part = arc.front() == '/' || arc.back() == '/' || arc.find("//") != std::string::npos;
  for (char c : arc) parts += c == '/';
  if (parts != 4 || empty_part)
    return "arc '" + arc + "' is not of the form CELL/TIMING_TYPE/PIN/EDGE";

  // A cell with side states leaves out the whole set of an edge under one arc
  for (std::size_t from = 0, slash = 0; from <= arc.size(); from = slash + 1) {
    slash = std::min(arc.find('/', from), arc.size());
    std::string part = arc.substr(from, slash - from);
    if (!is_identifier(part))
      return "arc '" + arc + "' has the part '" + part +
             "', which is not letters, digits and underscores (an arc stands for every side "
             "state, never one)";
  }
  return "";
}

std::string cell_of_arc(const std::string& arc) { return arc.substr(0, arc.find('/')); }

// Keys

std::string key_problem(const std::string& key) {
  if (key.empty()) return "empty key";
  for (char c : key)
    if (!is_printable(c))
      return "key '" + key + "' holds white space or the byte " + hex_byte(c) +
             ", which is not printable ASCII";
  if (key.front() == ':' || key.back() == ':' || key.find("::") != std::string::npos)
    return "key '" + key + "' has an empty part between colons";
  if (starts_with(key, kArcPrefix)) {
    std::string problem = arc_problem(key.substr(std::string(kArcPrefix).size()));
    if (!problem.empty()) return "key '" + key + "': " + problem;
  }
  return "";
}

std::string row_problem(const PendingRow& row) {
  std::string problem = key_problem(row.key);
  if (!problem.empty()) return problem;
  if (row.reason.empty() || std::all_of(row.reason.begin(), row.reason.end(), is_space))
    return "row " + row.key + " has no reason";
  return "";
}

// Cell of study:kit_median:CELL..., study:reference:CELL... and the other accuracy checks
std::optional<std::string> accuracy_cell(const std::string& key) {
  for (const char* check : kAccuracyChecks) {
    std::string prefix = std::string("study:") + check + ":";
    if (!starts_with(key, prefix)) continue;
    std::string rest = key.substr(prefix.size());
    return rest.substr(0, rest.find('/'));
  }
  return std::nullopt;
}

// "CRITERION:" in the reason, not as the tail of a longer word
bool names_criterion(const std::string& reason, const std::string& criterion) {
  std::string mark = criterion + ":";
  for (std::size_t at = reason.find(mark); at != std::string::npos; at = reason.find(mark, at + 1)) {
    if (at == 0) return true;
    char before = reason[at - 1];
    if (std::isalnum(static_cast<unsigned char>(before)) == 0 && before != '_') return true;
  }
  return false;
}

std::string at_line(const PendingRow& row) { return "line " + std::to_string(row.line) + ": "; }

// Line of a byte offset, for parse errors
int line_of(const std::string& text, std::size_t byte) {
  byte = std::min(byte, text.size());
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + byte, '\n'));
}

}  // namespace

std::vector<PendingRow> read_pending(const std::string& path) {
  std::ifstream in = open_text(path, "pending list");
  std::vector<PendingRow> rows;
  std::map<std::string, int> first_line;
  std::string text;
  for (int number = 1; std::getline(in, text); ++number) {
    text = trim_end(text);
    auto first = std::find_if_not(text.begin(), text.end(), is_space);
    if (first == text.end() || *first == '#') continue;
    if (first != text.begin())
      throw input_error(path, number, "row starts with white space, so its key is empty");

    PendingRow row;
    row.line = number;
    auto split = std::find_if(text.begin(), text.end(), is_space);
    row.key.assign(text.begin(), split);
    row.reason.assign(std::find_if_not(split, text.end(), is_space), text.end());
    std::string problem = row_problem(row);
    if (!problem.empty()) throw input_error(path, number, problem);

    auto [seen, fresh] = first_line.emplace(row.key, number);
    if (!fresh)
      throw input_error(path, number,
                        "key " + row.key + " stands twice (first on line " +
                            std::to_string(seen->second) + ")");
    rows.push_back(std::move(row));
  }
  if (in.bad()) throw input_error(path, 0, "read error");
  return rows;
}

std::vector<OmittedTable> read_omitted(const std::string& path) {
  std::ifstream in = open_text(path, "omitted file");
  std::vector<OmittedTable> tables;
  std::map<std::string, int> first_line;
  std::string text;
  for (int number = 1; std::getline(in, text); ++number) {
    std::size_t tab = text.find('\t');
    if (tab == std::string::npos)
      throw input_error(path, number, "no TAB between arc and reason: '" + trim_end(text) + "'");

    OmittedTable table;
    table.arc = text.substr(0, tab);
    table.reason = trim_end(text.substr(tab + 1));
    std::string problem = arc_problem(table.arc);
    if (!problem.empty()) throw input_error(path, number, problem);
    if (std::all_of(table.reason.begin(), table.reason.end(), is_space))
      throw input_error(path, number, "arc " + table.arc + " has no reason");

    auto [seen, fresh] = first_line.emplace(table.arc, number);
    if (!fresh)
      throw input_error(path, number,
                        "arc " + table.arc + " listed twice (first on line " +
                            std::to_string(seen->second) + ")");
    tables.push_back(std::move(table));
  }
  if (in.bad()) throw input_error(path, 0, "read error");
  return tables;
}

std::vector<KnownMiss> read_gtest_report(const std::string& path) {
  std::ifstream in = open_text(path, "GoogleTest report");
  std::stringstream buffer;
  buffer << in.rdbuf();
  std::string text = buffer.str();

  nlohmann::json report;
  try {
    report = nlohmann::json::parse(text);
  } catch (const nlohmann::json::parse_error& error) {
    throw input_error(path, line_of(text, error.byte), std::string("not JSON: ") + error.what());
  }

  auto garbled = [&](const std::string& what) {
    return input_error(path, 0, "not a GoogleTest report: " + what);
  };
  auto string_of = [&](const nlohmann::json& object, const char* field, const std::string& where) {
    auto found = object.find(field);
    if (found == object.end() || !found->is_string())
      throw garbled(where + " has no string \"" + field + "\"");
    return found->get<std::string>();
  };

  if (!report.is_object()) throw garbled("the top level is not an object");
  auto suites = report.find("testsuites");
  if (suites == report.end() || !suites->is_array()) throw garbled("no \"testsuites\" array");

  std::vector<KnownMiss> misses;
  std::set<std::string> names;
  for (const nlohmann::json& suite : *suites) {
    if (!suite.is_object()) throw garbled("a test suite is not an object");
    std::string suite_name = string_of(suite, "name", "a test suite");
    auto tests = suite.find("testsuite");
    if (tests == suite.end() || !tests->is_array())
      throw garbled("suite " + suite_name + " has no \"testsuite\" array");

    auto failed_of = [](const nlohmann::json& test) {
      auto failures = test.find("failures");
      return failures != test.end() && failures->is_array() && !failures->empty();
    };
    for (const nlohmann::json& test : *tests)
      if (!test.is_object()) throw garbled("a test of suite " + suite_name + " is not an object");

    // GoogleTest reports a failure in suite set-up or tear-down as a test without a name, and
    // then skips the suite's tests
    for (const nlohmann::json& test : *tests)
      if (string_of(test, "name", "a test of suite " + suite_name).empty())
        throw input_error(path, 0,
                          "suite " + suite_name + " has a " +
                              (failed_of(test) ? "failure" : "result") +
                              " outside any test, so its tests did not run as written");

    for (const nlohmann::json& test : *tests) {
      std::string name = test["name"].get<std::string>();
      bool failed = failed_of(test);
      KnownMiss miss;
      miss.name = suite_name + "." + name;
      std::string result = string_of(test, "result", "test " + miss.name);
      if (result != "COMPLETED")
        throw input_error(path, 0,
                          "test " + miss.name + " did not complete (result " + result +
                              "), so it is unknown whether it still misses");
      if (!names.insert(miss.name).second) throw garbled("test " + miss.name + " appears twice");
      miss.failed = failed;
      misses.push_back(std::move(miss));
    }
  }
  if (misses.empty()) throw input_error(path, 0, "the report holds no tests");
  return misses;
}

std::vector<std::string> pending_problems(
    const std::vector<PendingRow>& rows, const std::vector<std::string>& built_cells,
    const std::map<std::string, std::vector<OmittedTable>>& omitted_by_criterion,
    const std::vector<KnownMiss>& misses, const std::set<std::string>* described_arcs) {
  std::vector<std::string> problems;
  std::set<std::string> built(built_cells.begin(), built_cells.end());

  // Rows, each key once
  std::map<std::string, const PendingRow*> by_key;
  for (const PendingRow& row : rows) {
    std::string problem = row_problem(row);
    if (!problem.empty()) problems.push_back(at_line(row) + problem);
    auto [seen, fresh] = by_key.emplace(row.key, &row);
    if (!fresh)
      problems.push_back(at_line(row) + "key " + row.key + " stands twice (first on line " +
                         std::to_string(seen->second->line) + ")");
  }

  // Accuracy checks of built cells
  for (const PendingRow& row : rows) {
    auto cell = accuracy_cell(row.key);
    if (cell && built.count(*cell)) problems.push_back(at_line(row) + row.key + ": " + kAccuracyRule);
  }

  // Omitted tables by arc
  if (!built.empty() && omitted_by_criterion.empty())
    problems.push_back("no omitted files were given, so the written libraries cannot be checked");
  std::map<std::string, std::set<std::string>> criteria_of_arc;
  for (const auto& [criterion, tables] : omitted_by_criterion) {
    if (!is_identifier(criterion)) {
      problems.push_back("criterion '" + criterion + "' is not letters, digits and underscores");
      continue;
    }
    for (const OmittedTable& table : tables) {
      std::string problem = arc_problem(table.arc);
      if (!problem.empty()) {
        problems.push_back(criterion + " omitted table: " + problem);
        continue;
      }
      if (!built.count(cell_of_arc(table.arc)))
        problems.push_back("the " + criterion + " library leaves out " + table.arc +
                           ", but its cell is not among the built cells");
      criteria_of_arc[table.arc].insert(criterion);
    }
  }

  // Every omitted arc stands as study:arc with each criterion that left it out
  for (const auto& [arc, criteria] : criteria_of_arc) {
    auto found = by_key.find(kArcPrefix + arc);
    for (const std::string& criterion : criteria) {
      if (found == by_key.end())
        problems.push_back("arc " + arc + " is left out of the " + criterion +
                           " library but has no row " + kArcPrefix + arc);
      else if (!names_criterion(found->second->reason, criterion))
        problems.push_back(at_line(*found->second) + found->first + ": the reason does not say " +
                           criterion + ": although the " + criterion + " library leaves the arc out");
    }
  }

  // Stale study:arc rows of built cells
  for (const PendingRow& row : rows) {
    if (!starts_with(row.key, kArcPrefix)) continue;
    std::string arc = row.key.substr(std::string(kArcPrefix).size());
    if (!arc_problem(arc).empty() || !built.count(cell_of_arc(arc)) || criteria_of_arc.count(arc)) continue;
    if (described_arcs && !described_arcs->count(arc)) {
      if (!starts_with(row.reason, "not built yet"))
        problems.push_back(at_line(row) + row.key + " names an arc that the description of " + cell_of_arc(arc) +
                           " does not have, so its reason must begin \"not built yet\"");
      continue;
    }
    problems.push_back(at_line(row) + row.key + " stands on the list but is written in every library");
  }

  // Known misses
  std::map<std::string, bool> failed_by_name;
  for (const KnownMiss& miss : misses) failed_by_name[miss.name] = miss.failed;
  if (misses.empty()) problems.push_back("the known-miss report holds no tests");
  for (const KnownMiss& miss : misses)
    if (miss.failed && !by_key.count(kMissPrefix + miss.name))
      problems.push_back("known miss " + miss.name + " fails but has no row " + kMissPrefix +
                         miss.name);
  for (const PendingRow& row : rows) {
    if (!starts_with(row.key, kMissPrefix)) continue;
    std::string name = row.key.substr(std::string(kMissPrefix).size());
    auto found = failed_by_name.find(name);
    if (found == failed_by_name.end())
      problems.push_back(at_line(row) + row.key + " is stale: the known-miss report has no test " +
                         name);
    else if (!found->second)
      problems.push_back(at_line(row) + row.key + " is stale: the test passes");
  }
  return problems;
}

}  // namespace pl
