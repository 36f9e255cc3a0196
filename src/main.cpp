#include <CLI/CLI.hpp>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>

#include "build_info.h"
#include "common/error.h"
#include "ledger/ledger.h"
#include "liberty/merge.h"
#include "liberty/writer.h"
#include "search/constraint.h"
#include "search/context.h"
#include "search/delay.h"
#include "check/replay.h"
#include "search/runner.h"

namespace {

using namespace pl;

constexpr const char* kVersion = "pushout 0.1";

struct Entry {
  double data_slew;
  double clock_slew;
};

// "5:5,40:40" as data slew : clock slew pairs
std::vector<Entry> parse_entries(const std::string& text) {
  std::vector<Entry> entries;
  std::stringstream stream(text);
  std::string item;
  while (std::getline(stream, item, ',')) {
    auto colon = item.find(':');
    if (colon == std::string::npos) throw InputError("entry '" + item + "' is not DATA:CLOCK");
    try {
      entries.push_back({std::stod(item.substr(0, colon)), std::stod(item.substr(colon + 1))});
    } catch (const std::exception&) {
      throw InputError("entry '" + item + "' is not two numbers");
    }
  }
  if (entries.empty()) throw InputError("no entries given");
  return entries;
}

// A joined ledger, or one job's part of it
std::vector<LedgerRow> read_rows(const std::string& path) {
  std::ifstream file(path);
  std::string first;
  std::getline(file, first);
  if (first.rfind("# part", 0) == 0) return read_ledger_part(path).rows;
  return read_ledger(path);
}

const LedgerRow* find_row(const std::vector<LedgerRow>& rows, const std::string& group, const Entry& entry) {
  for (const auto& row : rows) {
    if (row.group == group && std::abs(row.index_1 - entry.data_slew) < 1e-9 &&
        std::abs(row.index_2 - entry.clock_slew) < 1e-9) {
      return &row;
    }
  }
  return nullptr;
}

bool on_grid(const std::vector<double>& grid, double value) {
  for (double point : grid) {
    if (std::abs(point - value) < 1e-9) return true;
  }
  return false;
}

std::string format(double value, const char* pattern = "%.4f") {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

void write_text(const std::string& path, const std::string& text) {
  auto parent = std::filesystem::path(path).parent_path();
  if (!parent.empty()) std::filesystem::create_directories(parent);
  std::string temporary = path + ".tmp";
  {
    std::ofstream file(temporary);
    file << text;
    if (!file) throw std::runtime_error("cannot write " + temporary);
  }
  std::filesystem::rename(temporary, path);
}

double seconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// Snake order over the grid, so that each entry starts from its neighbour's result
std::vector<Entry> snake(const CellContext& context) {
  std::vector<Entry> order;
  bool forward = true;
  for (double data : context.constraint_index_1) {
    std::vector<double> clocks = context.constraint_index_2;
    if (!forward) std::reverse(clocks.begin(), clocks.end());
    for (double clock : clocks) order.push_back({data, clock});
    forward = !forward;
  }
  return order;
}

LedgerRow constraint_row(const ConstraintTable& table, const Entry& entry, const EntryResult& result) {
  LedgerRow row;
  row.group = table.group();
  row.pin = table.pin;
  row.related_pin = table.related_pin;
  row.timing_type = table.timing_type;
  row.table = table.table_name();
  row.index_1 = entry.data_slew;
  row.index_2 = entry.clock_slew;
  row.has_value = result.ok;
  row.value = result.ok ? result.value_ps : 0;
  row.runs = result.runs;
  row.cache_hits = result.cache_hits;
  row.status = result.status;
  return row;
}

int characterise(const std::string& cell_path, const std::string& criterion_text, const std::string& group,
                 const std::string& out, const std::string& entries_text, const std::string& cache) {
  auto start = std::chrono::steady_clock::now();
  CellContext context = load_cell_context(cell_path);
  Criterion criterion = parse_criterion(criterion_text);
  Runner runner(context.setup, context.thresholds, cache);

  LedgerPart part;
  part.cell = context.cell.name;
  part.criterion = criterion_name(criterion);
  part.group = group;
  part.measure_hash = kMeasureHash;
  part.cell_hash = sha256_file(cell_path);

  if (group == "pins") {
    part.rows = measure_pin_capacitances(context, runner, group);
  } else if (group.rfind("delay.", 0) == 0) {
    const ArcConfig* arc = nullptr;
    for (const auto& candidate : context.cell.arcs) {
      if (candidate.kind == "delay" && "delay." + candidate.related_pin + "." + candidate.pin == group) arc = &candidate;
    }
    if (!arc) throw InputError(cell_path + ": no delay group '" + group + "'");
    part.rows = measure_delay_arc(context, runner, *arc, group, true);
  } else {
    ConstraintTable table = parse_constraint_group(context.cell, group);
    ConstraintSearch search(context, runner, table);
    std::vector<Entry> order = entries_text.empty() ? snake(context) : parse_entries(entries_text);
    std::optional<double> warm;
    size_t done = 0;
    for (const auto& entry : order) {
      if (!on_grid(context.constraint_index_1, entry.data_slew) ||
          !on_grid(context.constraint_index_2, entry.clock_slew)) {
        throw InputError("entry " + format(entry.data_slew, "%g") + ":" + format(entry.clock_slew, "%g") +
                         " is not on the constraint grid of " + context.liberty_path);
      }
      auto entry_start = std::chrono::steady_clock::now();
      EntryResult result = search.measure(entry.data_slew, entry.clock_slew, criterion,
                                          entries_text.empty() ? warm : std::nullopt);
      part.rows.push_back(constraint_row(table, entry, result));
      if (result.ok) warm = result.value_ps;
      ++done;
      std::fprintf(stderr, "[%zu/%zu] %s %s data %g ps clock %g ps: %s (%d runs, %d cached, %.1f s) %s\n", done,
                   order.size(), part.criterion.c_str(), group.c_str(), entry.data_slew, entry.clock_slew,
                   result.ok ? (format(result.value_ps) + " ps").c_str() : "no value", result.runs,
                   result.cache_hits, seconds_since(entry_start), result.status.c_str());
    }
  }

  write_ledger_part(out, part);
  int errors = 0;
  for (const auto& row : part.rows) errors += row.status != "ok";
  std::fprintf(stderr, "%s: %zu rows, %d without value, %d runs, %d cached, %.1f s\n", out.c_str(),
               part.rows.size(), errors, runner.runs(), runner.cache_hits(), seconds_since(start));
  return 0;
}

int join(const std::string& cell_path, const std::string& criterion, const std::vector<std::string>& inputs,
         const std::string& out) {
  CellConfig cell = read_cell_config(cell_path);
  std::vector<LedgerPart> parts;
  for (const auto& path : inputs) parts.push_back(read_ledger_part(path));
  for (const auto& part : parts) {
    if (part.cell != cell.name || part.criterion != criterion) {
      throw InputError("ledger part of " + part.cell + "/" + part.criterion + " given for " + cell.name + "/" +
                       criterion);
    }
    if (part.cell_hash != sha256_file(cell_path)) {
      throw InputError("ledger part " + part.group + " was measured from another version of " + cell_path);
    }
  }
  write_ledger(out, join_ledger_parts(parts, cell.groups()));
  return 0;
}

int liberty(const std::string& cell_path, const std::string& criterion, const std::string& ledger_path,
            const std::string& out) {
  CellContext context;
  context.cell = read_cell_config(cell_path);
  context.liberty_path = kit_path("FLOW_HOME", "platforms/asap7/lib/NLDM/" + context.cell.liberty);
  context.header = read_liberty_header(context.liberty_path);
  context.size = read_lef_size(kit_path("FLOW_HOME", "platforms/asap7/lef/" + context.cell.lef), context.cell.name);
  auto rows = read_ledger(ledger_path);
  std::vector<std::string> left_out;
  std::string text = write_cell_library(context.header, context.cell, context.size, rows, criterion,
                                        std::string(kVersion) + ", " + ledger_path, &left_out);
  write_text(out, text);
  for (const auto& item : left_out) std::fprintf(stderr, "left out of %s: %s\n", out.c_str(), item.c_str());
  return 0;
}

int merge(const std::vector<std::string>& inputs, const std::string& name, const std::string& out) {
  write_text(out, merge_libraries(inputs, name, kVersion));
  return 0;
}

int sample(const std::string& cell_path, const std::string& criterion_text, const std::string& group,
           const std::string& ledger_path, const std::string& entries_text, double tolerance,
           const std::string& cache, const std::string& report) {
  CellContext context = load_cell_context(cell_path);
  Criterion criterion = parse_criterion(criterion_text);
  ConstraintTable table = parse_constraint_group(context.cell, group);
  auto rows = read_ledger(ledger_path);
  Runner runner(context.setup, context.thresholds, cache);
  ConstraintSearch search(context, runner, table);

  std::ostringstream lines;
  int misses = 0;
  for (const auto& entry : parse_entries(entries_text)) {
    const LedgerRow* ledger = find_row(rows, group, entry);
    if (!ledger) throw InputError(ledger_path + ": no entry " + group + " " + format(entry.data_slew, "%g") + ":" +
                                  format(entry.clock_slew, "%g"));
    auto entry_start = std::chrono::steady_clock::now();
    auto result = search.measure(entry.data_slew, entry.clock_slew, criterion, std::nullopt);
    double seconds = seconds_since(entry_start);
    bool agree;
    std::string detail;
    if (!ledger->has_value || !result.ok) {
      agree = !ledger->has_value && !result.ok;
      detail = "ledger " + (ledger->has_value ? format(ledger->value) : ledger->status) + ", fresh " +
               (result.ok ? format(result.value_ps) : result.status);
    } else {
      double difference = result.value_ps - ledger->value;
      agree = sample_agrees(ledger->value, result.value_ps, tolerance);
      detail = "ledger " + format(ledger->value) + " ps, fresh " + format(result.value_ps) + " ps, difference " +
               format(difference) + " ps";
    }
    misses += !agree;
    std::string line = std::string(agree ? "PASS" : "FAIL") + " " + criterion_name(criterion) + " " + group + " " +
                       format(entry.data_slew, "%g") + ":" + format(entry.clock_slew, "%g") + " " + detail + " (" +
                       std::to_string(result.runs) + " runs, " + std::to_string(result.cache_hits) + " cached, " +
                       format(seconds, "%.1f") + " s)";
    std::fprintf(stderr, "%s\n", line.c_str());
    lines << line << "\n";
  }
  if (!report.empty()) write_text(report, lines.str());
  return misses == 0 ? 0 : 1;
}

int replay(const std::string& cell_path, const std::string& group, const std::string& ledger_path,
           const std::string& entries_text, const std::string& folder, const std::string& report) {
  CellContext context = load_cell_context(cell_path);
  ConstraintTable table = parse_constraint_group(context.cell, group);
  auto rows = read_rows(ledger_path);
  Runner runner(context.setup, context.thresholds, kPrivateCache);
  ConstraintSearch search(context, runner, table);

  // "all" replays every entry of the table that the ledger holds
  std::vector<Entry> entries;
  if (entries_text == "all") {
    for (const auto& row : rows) {
      if (row.group == group) entries.push_back({row.index_1, row.index_2});
    }
    if (entries.empty()) throw InputError(ledger_path + ": no entries of " + group);
  } else {
    entries = parse_entries(entries_text);
  }

  std::ostringstream lines;
  int misses = 0;
  for (const auto& entry : entries) {
    const LedgerRow* ledger = find_row(rows, group, entry);
    std::string name = group + " " + format(entry.data_slew, "%g") + ":" + format(entry.clock_slew, "%g");
    if (!ledger || !ledger->has_value) {
      // An entry of the fixed list that was not compared fails the gate
      ++misses;
      std::string line = "FAIL " + name + " has no written value to replay";
      std::fprintf(stderr, "%s\n", line.c_str());
      lines << line << "\n";
      continue;
    }
    std::string run_folder = folder + "/" + group + "_" + format(entry.data_slew, "%g") + "_" +
                             format(entry.clock_slew, "%g");
    auto result = replay_pushout(search, entry.data_slew, entry.clock_slew, ledger->value, context.setup.vdd,
                                 context.thresholds, run_folder);
    misses += !result.pass;
    std::string line = std::string(result.pass ? "PASS " : "FAIL ") + name + " written " + format(result.written_ps) +
                       " ps, baseline " + format(result.baseline_ps, "%.3f") + " ps, degradation " +
                       format(result.degradation_pct, "%.3f") + "%, 0.5 ps nearer " + result.nearer_outcome +
                       (result.reason.empty() ? "" : " (" + result.reason + ")");
    std::fprintf(stderr, "%s\n", line.c_str());
    lines << line << "\n";
  }
  if (!report.empty()) write_text(report, lines.str());
  return misses == 0 ? 0 : 1;
}

int deck(const std::string& cell_path, const std::string& group, double data_slew, double clock_slew,
         double offset, double load, int step_divisor, const std::string& out) {
  CellContext context = load_cell_context(cell_path);
  Runner runner(context.setup, context.thresholds, kPrivateCache);
  std::string text;
  if (group.rfind("delay.", 0) == 0) {
    for (const auto& arc : context.cell.arcs) {
      if (arc.kind == "delay" && "delay." + arc.related_pin + "." + arc.pin == group) {
        text = standalone_deck(delay_point(context, arc, clock_slew, load).spec);
      }
    }
  } else if (group == "pins") {
    throw InputError("pins group has one deck per pin; name the pin's group as pins.PIN");
  } else if (group.rfind("pins.", 0) == 0) {
    text = standalone_deck(capacitance_point(context, group.substr(5)).spec);
  } else {
    ConstraintSearch search(context, runner, parse_constraint_group(context.cell, group));
    double period = search.initial_period(data_slew, clock_slew);
    text = standalone_deck(search.point(data_slew, clock_slew, offset, period, step_divisor).spec);
  }
  if (text.empty()) throw InputError(cell_path + ": no group '" + group + "'");
  if (out == "-") {
    std::cout << text;
  } else {
    write_text(out, text);
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"pushout: setup, hold and delay characterisation with libngspice"};
  app.require_subcommand(1);
  std::string cell;
  std::string criterion;
  std::string group;
  std::string out;
  std::string entries;
  std::string cache = "build/cache/runs.sqlite";
  std::string ledger;
  std::string report;
  std::string name;
  std::string folder = "build/replay";
  std::vector<std::string> inputs;
  double tolerance = 0.5;
  double data_slew = 0;
  double clock_slew = 0;
  double offset = 0;
  double load = 0;
  int step_divisor = 1;

  auto* characterise_command = app.add_subcommand("characterise", "measure one group of a cell into a ledger part");
  characterise_command->add_option("--cell", cell, "cell description")->required()->check(CLI::ExistingFile);
  characterise_command->add_option("--criterion", criterion, "pushout or passfail")->required();
  characterise_command->add_option("--group", group, "setup_rising.D.rise, delay.CLK.QN, pins, ...")->required();
  characterise_command->add_option("--out", out, "ledger part")->required();
  characterise_command->add_option("--entries", entries, "DATA:CLOCK slews, comma separated; default the grid");
  characterise_command->add_option("--cache", cache, "run cache");

  auto* join_command = app.add_subcommand("join", "join the ledger parts of one cell and criterion");
  join_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  join_command->add_option("--criterion", criterion)->required();
  join_command->add_option("--out", out)->required();
  join_command->add_option("parts", inputs)->required();

  auto* liberty_command = app.add_subcommand("liberty", "write a cell's library from its ledger");
  liberty_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  liberty_command->add_option("--criterion", criterion)->required();
  liberty_command->add_option("--ledger", ledger)->required();
  liberty_command->add_option("--out", out)->required();

  auto* merge_command = app.add_subcommand("merge", "merge per-cell libraries whose headers agree");
  merge_command->add_option("--name", name)->required();
  merge_command->add_option("--out", out)->required();
  merge_command->add_option("libraries", inputs)->required();

  auto* sample_command = app.add_subcommand("sample", "re-measure ledger entries and compare");
  sample_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  sample_command->add_option("--criterion", criterion)->required();
  sample_command->add_option("--group", group)->required();
  sample_command->add_option("--ledger", ledger)->required();
  sample_command->add_option("--entries", entries)->required();
  sample_command->add_option("--tolerance", tolerance, "ps");
  sample_command->add_option("--cache", cache)->required();
  sample_command->add_option("--report", report);

  auto* replay_command = app.add_subcommand("replay", "replay written push-out entries in batch ngspice");
  replay_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  replay_command->add_option("--group", group)->required();
  replay_command->add_option("--ledger", ledger)->required();
  replay_command->add_option("--entries", entries, "DATA:CLOCK slews, or all")->required();
  replay_command->add_option("--folder", folder);
  replay_command->add_option("--report", report);

  auto* groups_command = app.add_subcommand("groups", "print the ledger groups of a cell, one job each");
  groups_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);

  auto* deck_command = app.add_subcommand("deck", "write one point as a standalone deck");
  deck_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  deck_command->add_option("--group", group)->required();
  deck_command->add_option("--data-slew", data_slew);
  deck_command->add_option("--clock-slew", clock_slew);
  deck_command->add_option("--offset", offset);
  deck_command->add_option("--load", load);
  deck_command->add_option("--step-divisor", step_divisor);
  deck_command->add_option("--out", out)->required();

  CLI11_PARSE(app, argc, argv);
  try {
    if (*characterise_command) return characterise(cell, criterion, group, out, entries, cache);
    if (*join_command) return join(cell, criterion, inputs, out);
    if (*liberty_command) return liberty(cell, criterion, ledger, out);
    if (*merge_command) return merge(inputs, name, out);
    if (*sample_command) return sample(cell, criterion, group, ledger, entries, tolerance, cache, report);
    if (*replay_command) return replay(cell, group, ledger, entries, folder, report);
    if (*groups_command) {
      for (const auto& item : read_cell_config(cell).groups()) std::printf("%s\n", item.c_str());
      return 0;
    }
    if (*deck_command) return deck(cell, group, data_slew, clock_slew, offset, load, step_divisor, out);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "pushout: %s\n", error.what());
    return 2;
  }
  return 0;
}
