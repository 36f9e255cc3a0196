#include <CLI/CLI.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include "build_info.h"
#include "common/error.h"
#include "ledger/ledger.h"
#include "ledger/tool.h"
#include "liberty/merge.h"
#include "liberty/writer.h"
#include "search/constraint.h"
#include "search/context.h"
#include "search/delay.h"
#include "search/linear.h"
#include "check/replay.h"
#include "grid/joint.h"
#include "grid/refine.h"
#include "grid/unseen.h"
#include "check/accuracy.h"
#include "check/compare.h"
#include "check/curve.h"
#include "check/pending.h"
#include "check/kit_implied.h"
#include "check/recheck.h"
#include "common/csv.h"
#include "common/shard.h"
#include "common/progress.h"
#include "leakage/command.h"
#include "search/runner.h"
#include "pulse/commands.h"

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
bool is_ledger_part(const std::string& path) {
  std::ifstream file(path);
  std::string first;
  std::getline(file, first);
  return first.rfind("# part", 0) == 0;
}

std::vector<LedgerRow> read_rows(const std::string& path) {
  if (is_ledger_part(path)) return read_ledger_part(path).rows;
  return read_ledger(path);
}

// The time-step cap of the tool that measured a ledger: a joined ledger names it in its tool
// file, and a part of this tool's own measuring code follows this tool
std::string measuring_step_cap(const std::string& ledger_path) {
  if (!is_ledger_part(ledger_path) || std::filesystem::exists(tool_path(ledger_path)))
    return read_tool_record(tool_path(ledger_path)).step_cap;
  LedgerPart part = read_ledger_part(ledger_path);
  if (part.measure_hash != kMeasureHash) {
    throw InputError(ledger_path + ": part measured by the tool of measure_hash " + part.measure_hash +
                     ", not by this one, and no tool file " + tool_path(ledger_path) + " names its step cap");
  }
  return kStepCapMeasuredEdges;
}

const LedgerRow* find_row(const std::vector<LedgerRow>& rows, const std::string& group, const Entry& entry,
                          const std::string& when = "") {
  for (const auto& row : rows) {
    if (row.group == group && row.when == when && row.set_by.empty() && std::abs(row.index_1 - entry.data_slew) < 1e-9 &&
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

std::string when_suffix(const std::string& when) { return when.empty() ? "" : " when " + when; }

LedgerRow constraint_row(const ConstraintTable& table, const Entry& entry, const EntryResult& result) {
  LedgerRow row;
  row.group = table.group();
  row.when = table.when();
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
  row.step_divisor = result.step_divisor;
  return row;
}

std::vector<double> merged(std::vector<double> axis, const std::vector<double>& inserted) {
  axis.insert(axis.end(), inserted.begin(), inserted.end());
  std::sort(axis.begin(), axis.end());
  return axis;
}

std::string points_text(const std::vector<double>& points) {
  std::string text;
  for (double point : points) text += (text.empty() ? "" : ", ") + format(point, "%g");
  return text.empty() ? "none" : text;
}

// The four tables that one run of a delay arc gives
const std::vector<std::string> kDelayTables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// Every table that has side states, with their whens in the order of the description
struct SideStateTables {
  std::string group, table;
  std::vector<std::string> whens;
};

std::vector<SideStateTables> side_state_tables(const CellConfig& cell) {
  std::vector<SideStateTables> list;
  for (const ArcConfig& arc : cell.arcs) {
    if (arc.sides.empty()) continue;
    std::vector<std::string> whens;
    for (const SideState& side : arc.sides) whens.push_back(side.when);
    if (arc.kind == "delay") {
      for (const std::string& table : kDelayTables)
        list.push_back({"delay." + arc.related_pin + "." + arc.pin, table, whens});
    } else {
      for (bool rising : {true, false})
        list.push_back({arc.timing_type + "." + arc.pin + "." + (rising ? "rise" : "fall"),
                        rising ? "rise_constraint" : "fall_constraint", whens});
    }
  }
  return list;
}

// The side states of a delay arc by when, or one empty when where it has none
std::vector<std::string> delay_whens(const ArcConfig& arc) {
  if (arc.sides.empty()) return {""};
  std::vector<std::string> whens;
  for (const SideState& side : arc.sides) whens.push_back(side.when);
  return whens;
}

const ArcConfig& delay_arc(const CellContext& context, const std::string& group) {
  for (const auto& arc : context.cell.arcs) {
    if (arc.kind == "delay" && "delay." + arc.related_pin + "." + arc.pin == group) return arc;
  }
  throw InputError(context.cell.path + ": no delay group '" + group + "'");
}

int characterise(const std::string& cell_path, const std::string& criterion_text, const std::string& group,
                 const std::string& out, const std::string& entries_text, const CacheFiles& cache, bool refine) {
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
    const ArcConfig& arc = delay_arc(context, group);
    // Each side state is measured whole; the written table is their slower value at every point
    auto measure_all = [&](const CellContext& grid) {
      if (arc.sides.empty()) return measure_delay_arc(grid, runner, arc, group, true);
      std::vector<LedgerRow> rows;
      for (const SideState& side : arc.sides) {
        auto state_rows = measure_delay_arc(grid, runner, arc, group, true, &side);
        rows.insert(rows.end(), state_rows.begin(), state_rows.end());
      }
      return rows;
    };
    part.rows = measure_all(context);

    // Every run gives all four tables, so the refined grid is measured whole; known points come from the cache
    CellContext refined = context;
    for (int round = 0; refine; ++round) {
      std::vector<GroupTable> tables;
      for (const std::string& when : delay_whens(arc))
        for (const std::string& name : kDelayTables) tables.push_back({name, when});
      GroupPlan plan = plan_group(part.rows, tables, context.delay_index_1, context.delay_index_2, delay_bound(),
                                  group);
      if (!plan.stop.empty()) {
        std::fprintf(stderr, "refinement %s ends after %d rounds: %s\n", group.c_str(), round, plan.stop.c_str());
        break;
      }
      std::fprintf(stderr, "refinement %s round %d inserts slews %s and loads %s\n", group.c_str(), round + 1,
                   points_text(plan.insert_1).c_str(), points_text(plan.insert_2).c_str());
      refined.delay_index_1 = merged(refined.delay_index_1, plan.insert_1);
      refined.delay_index_2 = merged(refined.delay_index_2, plan.insert_2);
      part.rows = measure_all(refined);
    }
  } else {
    // Every side state is its own table; all of them are refined together on one grid
    std::vector<ConstraintTable> tables = constraint_tables(context.cell, group);
    std::vector<std::unique_ptr<ConstraintSearch>> searches;
    for (const ConstraintTable& table : tables)
      searches.push_back(std::make_unique<ConstraintSearch>(context, runner, table));
    std::vector<Entry> order = entries_text.empty() ? snake(context) : parse_entries(entries_text);
    // Each entry starts warm from the entries of its own table measured before it, except in a fixed list
    std::vector<std::vector<Neighbour>> known(tables.size());
    size_t done = 0;
    size_t total = order.size() * tables.size();
    auto measure_entry = [&](size_t index, const Entry& entry) {
      const ConstraintTable& table = tables[index];
      auto entry_start = std::chrono::steady_clock::now();
      SearchOptions options;
      std::optional<double> warm;
      std::string start = "cold bracket";
      if (entries_text.empty()) {
        WarmBracket bracket = warm_bracket(entry.data_slew, entry.clock_slew, known[index]);
        warm = bracket.centre_ps;
        options.warm_width_ps = bracket.half_width_ps;
        start = bracket.note;
      }
      EntryResult result = searches[index]->measure(entry.data_slew, entry.clock_slew, criterion, warm, options);
      part.rows.push_back(constraint_row(table, entry, result));
      known[index].push_back({entry.data_slew, entry.clock_slew, result.value_ps, result.ok});
      ++done;
      double seconds = seconds_since(entry_start);
      std::string shown = group + when_suffix(table.when());
      std::fprintf(stderr, "[%zu/%zu] %s %s data %g ps clock %g ps: %s (%d runs, %d cached, %.1f s) %s; %s\n", done,
                   total, part.criterion.c_str(), shown.c_str(), entry.data_slew, entry.clock_slew,
                   result.ok ? (format(result.value_ps) + " ps").c_str() : "no value", result.runs,
                   result.cache_hits, seconds, result.status.c_str(), start.c_str());
      print_progress(progress_line(ProgressEntry{context.cell.name, "", part.criterion, shown, entry.data_slew,
                                                 entry.clock_slew, result.ok ? format(result.value_ps) + " ps" : "",
                                                 result.status, result.runs, seconds, done, total}));
    };
    for (const auto& entry : order) {
      if (!on_grid(context.constraint_index_1, entry.data_slew) ||
          !on_grid(context.constraint_index_2, entry.clock_slew)) {
        throw InputError("entry " + format(entry.data_slew, "%g") + ":" + format(entry.clock_slew, "%g") +
                         " is not on the constraint grid of " + context.liberty_path);
      }
    }
    for (size_t index = 0; index < tables.size(); ++index)
      for (const auto& entry : order) measure_entry(index, entry);

    // New entries in snake order over the refined grid, in every side state
    CellContext refined = context;
    std::vector<GroupTable> group_tables;
    for (const ConstraintTable& table : tables) group_tables.push_back({table.table_name(), table.when()});
    for (int round = 0; refine && entries_text.empty(); ++round) {
      GroupPlan plan = plan_group(part.rows, group_tables, context.constraint_index_1, context.constraint_index_2,
                                  constraint_bound(), group);
      if (!plan.stop.empty()) {
        std::fprintf(stderr, "refinement %s ends after %d rounds: %s\n", group.c_str(), round, plan.stop.c_str());
        break;
      }
      std::fprintf(stderr, "refinement %s round %d inserts data slews %s and clock slews %s\n", group.c_str(),
                   round + 1, points_text(plan.insert_1).c_str(), points_text(plan.insert_2).c_str());
      refined.constraint_index_1 = merged(refined.constraint_index_1, plan.insert_1);
      refined.constraint_index_2 = merged(refined.constraint_index_2, plan.insert_2);
      std::vector<Entry> fresh;
      std::set<std::pair<double, double>> measured;
      for (const auto& row : part.rows) measured.insert({row.index_1, row.index_2});
      for (const auto& entry : snake(refined)) {
        if (!measured.count({entry.data_slew, entry.clock_slew})) fresh.push_back(entry);
      }
      total += fresh.size() * tables.size();
      for (size_t index = 0; index < tables.size(); ++index)
        for (const auto& entry : fresh) measure_entry(index, entry);
      order.insert(order.end(), fresh.begin(), fresh.end());
    }
  }

  write_ledger_part(out, part);
  int errors = 0;
  for (const auto& row : part.rows) errors += !row.has_value;
  double seconds = seconds_since(start);
  std::fprintf(stderr, "%s: %zu rows, %d without value, %d runs, %d cached, %.1f s\n", out.c_str(),
               part.rows.size(), errors, runner.runs(), runner.cache_hits(), seconds);
  print_progress(progress_line(ProgressGroup{context.cell.name, "", part.criterion, group, part.rows.size(),
                                             static_cast<size_t>(errors), runner.runs(), runner.cache_hits(),
                                             seconds}));
  runner.hand_back_cache();
  return 0;
}

// "pushout=ledger/pushout/CELL.csv"
std::pair<std::string, std::string> named_path(const std::string& text) {
  auto equals = text.find('=');
  if (equals == std::string::npos || equals == 0 || equals + 1 == text.size())
    throw InputError("'" + text + "' is not CRITERION=PATH");
  return {text.substr(0, equals), text.substr(equals + 1)};
}

// An entry of one side state's table
struct TableEntry {
  size_t table = 0;  // index into the group's tables
  Entry entry;
};

// Entries of both criteria's parts of a group, refined ones included, in table order, side states in
// the order of the description
std::vector<TableEntry> part_entries(const std::vector<std::string>& parts, const std::string& group,
                                     const std::vector<ConstraintTable>& tables) {
  std::set<std::tuple<size_t, double, double>> entries;
  for (const auto& path : parts) {
    LedgerPart part = read_ledger_part(path);
    if (part.group != group) throw InputError(path + ": part of group " + part.group + ", not " + group);
    for (const auto& row : part.rows) {
      auto table = std::find_if(tables.begin(), tables.end(),
                                [&](const ConstraintTable& item) { return item.when() == row.when; });
      if (table == tables.end())
        throw InputError(path + ": row with when \"" + row.when + "\", which group " + group + " does not list");
      entries.insert({static_cast<size_t>(table - tables.begin()), row.index_1, row.index_2});
    }
  }
  std::vector<TableEntry> list;
  for (const auto& [table, data, clock] : entries) list.push_back({table, {data, clock}});
  return list;
}

// Every entry of a list in every side state of the group
std::vector<TableEntry> in_every_table(const std::vector<Entry>& entries, size_t tables) {
  std::vector<TableEntry> list;
  for (size_t table = 0; table < tables; ++table)
    for (const auto& entry : entries) list.push_back({table, entry});
  return list;
}

// One linear reference sweep serves both criteria of an entry
int reference(const std::string& cell_path, const std::string& group, const std::string& when,
              const std::string& entries_text, const std::vector<std::string>& parts, const std::string& shard_text,
              int coarse_steps, const CacheFiles& cache, const std::string& out,
              const std::vector<std::string>& compare, const std::string& report) {
  auto start = std::chrono::steady_clock::now();
  CellContext context = load_cell_context(cell_path);
  std::vector<ConstraintTable> tables = constraint_tables(context.cell, group);
  if (!when.empty()) {
    if (!parts.empty()) throw InputError("--when goes with --entries or the grid, not with --parts");
    tables = {constraint_table(context.cell, group, when)};
  }
  Runner runner(context.setup, context.thresholds, cache);
  std::vector<std::unique_ptr<ConstraintSearch>> searches;
  for (const ConstraintTable& table : tables)
    searches.push_back(std::make_unique<ConstraintSearch>(context, runner, table));

  std::vector<TableEntry> entries =
      !parts.empty() ? part_entries(parts, group, tables)
                     : in_every_table(entries_text.empty() ? snake(context) : parse_entries(entries_text), tables.size());
  if (!shard_text.empty()) {
    // A sweep's runs and their length both grow with the period, which the slews set
    auto [index, count] = parse_shard(shard_text);
    std::vector<double> costs;
    for (const auto& item : entries)
      costs.push_back(searches[item.table]->initial_period(item.entry.data_slew, item.entry.clock_slew));
    std::vector<TableEntry> mine;
    for (size_t position : shard_positions(costs, index, count)) mine.push_back(entries[position]);
    entries = mine;
  }
  std::vector<std::pair<Criterion, std::vector<LedgerRow>>> ledgers;
  for (const auto& item : compare) {
    auto [name, path] = named_path(item);
    ledgers.push_back({parse_criterion(name), read_ledger(path)});
  }

  ReferencePart part;
  part.cell = context.cell.name;
  part.group = group;
  part.measure_hash = kMeasureHash;
  part.cell_hash = sha256_file(cell_path);
  std::ostringstream lines;
  int misses = 0;
  size_t done = 0;
  size_t without_value = 0;
  std::string shown_group = shard_text.empty() ? group : group + " shard " + shard_text;
  for (const auto& [table_index, entry] : entries) {
    auto entry_start = std::chrono::steady_clock::now();
    const std::string when = tables[table_index].when();
    const std::string shown = group + when_suffix(when);
    SweepResult result = sweep_entry(*searches[table_index], entry.data_slew, entry.clock_slew, coarse_steps);
    part.entries.push_back(reference_entry(when, entry.data_slew, entry.clock_slew, result));
    ++done;
    without_value += !result.ok;
    double seconds = seconds_since(entry_start);
    std::fprintf(stderr, "[%zu/%zu] reference %s data %g ps clock %g ps: passfail %s, pushout %s%s (%d runs, %d cached, %.1f s) %s\n",
                 done, entries.size(), shown.c_str(), entry.data_slew, entry.clock_slew,
                 result.ok ? (format(result.passfail_ps) + " ps").c_str() : "none",
                 result.ok ? (format(result.pushout_ps) + " ps").c_str() : "none",
                 result.ok && result.pushout_nonmonotone ? ", push-out passes again after a failure" : "",
                 result.runs, result.cache_hits, seconds, result.status.c_str());
    std::string figures;
    if (result.ok) {
      figures = "passfail " + format(result.passfail_ps) + " ps, pushout " + format(result.pushout_ps) + " ps" +
                (result.pushout_nonmonotone ? ", push-out passes again after a failure" : "");
    }
    print_progress(progress_line(ProgressEntry{context.cell.name, "reference", "", shown_group + when_suffix(when), entry.data_slew,
                                               entry.clock_slew, figures, result.status, result.runs, seconds, done,
                                               entries.size()}));

    // Against the committed ledger: the same lattice offset exactly, and bisection within 2 ps
    for (const auto& [criterion, rows] : ledgers) {
      std::string name = criterion_name(criterion) + " " + shown + " " + format(entry.data_slew, "%g") + ":" +
                         format(entry.clock_slew, "%g");
      misses += compare_reference(name, result, criterion, find_row(rows, group, entry, when), lines);
    }
  }
  write_reference_part(out, part);
  if (!report.empty()) write_text(report, lines.str());
  double seconds = seconds_since(start);
  std::fprintf(stderr, "%s: %zu entries, %d runs, %d cached, %.1f s\n", out.c_str(), entries.size(), runner.runs(),
               runner.cache_hits(), seconds);
  print_progress(progress_line(ProgressGroup{context.cell.name, "reference", "", shown_group, entries.size(),
                                             without_value, runner.runs(), runner.cache_hits(), seconds}));
  runner.hand_back_cache();
  return misses == 0 ? 0 : 1;
}

// The kit's own constraint at every entry of its table, judged against our same-edge baseline
int kit_implied(const std::string& cell_path, const std::string& group, const CacheFiles& cache, const std::string& out) {
  auto start = std::chrono::steady_clock::now();
  CellContext context = load_cell_context(cell_path);
  Runner runner(context.setup, context.thresholds, cache);
  double time_scale = library_picoseconds(context.header);

  // Each side state against the kit's table of the same when
  std::ostringstream text;
  text << "# kit-implied cell=" << context.cell.name << " group=" << group << " kit=" << context.liberty_path << "\n"
       << kit_implied_columns() << "\n";
  size_t done = 0;
  size_t total = 0;
  size_t without_value = 0;
  std::vector<ConstraintTable> tables = constraint_tables(context.cell, group);
  std::vector<KitTable> kits;
  for (const ConstraintTable& table : tables) {
    kits.push_back(read_kit_table(context.liberty_path, context.cell.name, table.pin, table.related_pin,
                                  table.timing_type, table.table_name(), table.when()));
    total += kits.back().index_1.size() * kits.back().index_2.size();
  }
  for (size_t index = 0; index < tables.size(); ++index) {
    const ConstraintTable& table = tables[index];
    const KitTable& kit = kits[index];
    ConstraintSearch search(context, runner, table);
    std::string shown = group + when_suffix(table.when());
    for (size_t i = 0; i < kit.index_1.size(); ++i) {
      for (size_t j = 0; j < kit.index_2.size(); ++j) {
        auto entry_start = std::chrono::steady_clock::now();
        int runs_before = runner.runs();
        double data_slew = kit.index_1[i] * time_scale;
        double clock_slew = kit.index_2[j] * time_scale;
        double kit_ps = kit.values[i][j] * time_scale;
        KitImplied entry = kit_implied_entry(search, data_slew, clock_slew, kit_ps);
        std::string line = kit_implied_row(data_slew, clock_slew, entry, table.when());
        std::string summary = !entry.captured                         ? entry.status
                              : entry.arc_class == ArcClass::Glitch ? "glitch " + format(entry.glitch_over_baseline_pct, "%.3f") +
                                                                          "% of the swing over the baseline's"
                                                                    : "push-out " + format(entry.degradation_pct, "%.3f") + "%";
        text << line << "\n";
        std::fprintf(stderr, "[%zu/%zu] kit %s data %g ps clock %g ps at %.4f ps: %s\n", ++done, total, shown.c_str(),
                     data_slew, clock_slew, kit_ps, summary.c_str());
        without_value += !entry.captured;
        print_progress(progress_line(ProgressEntry{
            context.cell.name, "kit-implied", "pushout", shown, data_slew, clock_slew,
            entry.captured ? "kit " + format(kit_ps) + " ps, " + summary : "", entry.status,
            runner.runs() - runs_before, seconds_since(entry_start), done, total}));
      }
    }
  }
  write_text(out, text.str());
  print_progress(progress_line(ProgressGroup{context.cell.name, "kit-implied", "pushout", group, total, without_value,
                                             runner.runs(), runner.cache_hits(), seconds_since(start)}));
  runner.hand_back_cache();
  return 0;
}

// Delay and capture of one entry from a quarter period to the cliff, step by step
int curve(const std::string& cell_path, const std::string& group, const std::string& when, double data_slew,
          double clock_slew, double step, const CacheFiles& cache, const std::string& out) {
  auto start = std::chrono::steady_clock::now();
  CellContext context = load_cell_context(cell_path);
  ConstraintTable table = constraint_table(context.cell, group, when);
  Runner runner(context.setup, context.thresholds, cache);
  ConstraintSearch search(context, runner, table);

  int done = 0;
  CurveSweep result = measure_curve(search, data_slew, clock_slew, step, [&](const CurvePoint& point) {
    std::fprintf(stderr, "[%d] curve %s data %g ps clock %g ps at %.4f ps: delay %s, degradation %s, %s\n", ++done,
                 group.c_str(), data_slew, clock_slew, point.offset_ps,
                 point.delay_ps ? (format(*point.delay_ps) + " ps").c_str() : "none",
                 point.degradation_pct ? (format(*point.degradation_pct, "%.3f") + "%").c_str() : "none",
                 point.captured ? "captured" : "not captured");
  });
  std::string entry = context.cell.name + " " + group + " data " + format(data_slew, "%g") + " ps clock " +
                      format(clock_slew, "%g") + " ps";
  if (!result.ok) throw std::runtime_error(entry + ": " + result.status);

  write_curve(out, result.curve);
  const auto& points = result.curve.points;
  std::fprintf(stderr, "%s: %s, baseline %.4f ps, %zu offsets, last capture %.4f ps, first failure %.4f ps, "
               "%d runs, %d cached, %.1f s\n",
               out.c_str(), entry.c_str(), result.curve.baseline_ps, points.size(),
               points[points.size() - 2].offset_ps, points.back().offset_ps, result.runs, result.cache_hits,
               seconds_since(start));
  runner.hand_back_cache();
  return 0;
}

// The shipped grids of the cell's templates
ShippedGrids shipped_grids(const CellContext& context) {
  return {context.constraint_index_1, context.constraint_index_2, context.delay_index_1, context.delay_index_2};
}


// Direct runs at the unseen points of one group: a bisection from +-2.5 ps around the
// interpolated value for a constraint, one delay run for the four tables of a delay arc
int unseen(const std::string& cell_path, const std::string& criterion_text, const std::string& group,
           const std::string& ledger_path, const std::string& points_text, const std::string& shard_text,
           const CacheFiles& cache, const std::string& out, const std::string& compare, const std::string& report) {
  auto start = std::chrono::steady_clock::now();
  UnseenShard shard;
  if (!shard_text.empty()) shard = parse_unseen_shard(shard_text);
  if (!shard_text.empty() && !compare.empty())
    throw InputError("--shard and --compare do not go together: the comparison takes the whole point list");
  CellContext context = load_cell_context(cell_path);
  Criterion criterion = parse_criterion(criterion_text);
  auto rows = read_ledger(ledger_path);
  Runner runner(context.setup, context.thresholds, cache);
  if (points_text != "all" && points_text != "ci" && points_text != "last")
    throw InputError("--points is all, ci or last, not '" + points_text + "'");
  auto select = [&](const std::vector<double>& index_1, const std::vector<double>& index_2) {
    if (points_text == "all") return shard_points(unseen_points(index_1, index_2), shard);
    if (points_text == "ci") return shard_points(unseen_ci_points(index_1, index_2), shard);
    return shard_points({unseen_last_point(index_1, index_2)}, shard);
  };
  std::string shown_group = shard_text.empty() ? group : group + " shard " + shard_text;

  UnseenFile part;
  part.cell = context.cell.name;
  part.criterion = criterion_name(criterion);
  part.ledger_sha256 = sha256_file(ledger_path);
  part.group = group;
  part.shard = shard;

  // A table with an entry without value is left out of the library and has no unseen point. Each
  // side state is its own table; the unconditioned one is derived from them by unseen-join.
  std::vector<std::string> incomplete;
  std::set<std::string> incomplete_whens;
  bool delay_group = group.rfind("delay.", 0) == 0;
  std::vector<std::string> group_tables = kDelayTables;
  std::vector<ConstraintTable> constraint_list;
  std::vector<std::string> whens;
  if (delay_group) {
    whens = delay_whens(delay_arc(context, group));
  } else {
    constraint_list = constraint_tables(context.cell, group);
    group_tables = {constraint_list.front().table_name()};
    for (const auto& table : constraint_list) whens.push_back(table.when());
  }
  for (const auto& when : whens) {
    for (const auto& name : group_tables) {
      std::string entry = first_entry_without_value(rows, group, name, when);
      if (entry.empty()) continue;
      incomplete.push_back(name + when_suffix(when) + " has no value at " + entry);
      incomplete_whens.insert(when);
    }
  }
  for (const auto& text : incomplete)
    std::fprintf(stderr, "unseen %s %s: %s, so the table has no unseen point\n", part.criterion.c_str(),
                 group.c_str(), text.c_str());

  if (delay_group) {
    const ArcConfig& arc = delay_arc(context, group);
    auto points = select(context.delay_index_1, context.delay_index_2);
    struct StatePlan {
      const SideState* side = nullptr;
      std::string when;
      std::vector<std::vector<UnseenResult>> planned;
    };
    std::vector<StatePlan> states;
    for (size_t w = 0; w < whens.size(); ++w) {
      if (incomplete_whens.count(whens[w])) continue;
      StatePlan state;
      state.side = arc.sides.empty() ? nullptr : &arc.sides[w];
      state.when = whens[w];
      for (const auto& name : group_tables)
        state.planned.push_back(plan_unseen(table_from_rows(rows, group, name, ledger_path, state.when), points));
      states.push_back(state);
    }
    for (size_t k = 0; k < points.size() && !states.empty(); ++k) {
      auto point_start = std::chrono::steady_clock::now();
      int runs_before = runner.runs();
      std::string shown;
      std::string status;
      for (StatePlan& state : states) {
        int state_runs = runner.runs();
        auto delay = delay_point(context, arc, points[k].index_1, points[k].index_2, state.side);
        DelayFigures figures = judge_delay_run(context, delay, runner.run(delay.spec));
        const double values[] = {figures.cell_rise, figures.cell_fall, figures.rise_transition, figures.fall_transition};
        for (size_t t = 0; t < state.planned.size(); ++t) {
          UnseenResult& result = state.planned[t][k];
          result.runs = runner.runs() - state_runs;
          result.status = figures.ok ? "ok" : "error: " + figures.reason;
          if (figures.ok) result.direct = values[t];
          part.rows.push_back(result);
        }
        std::string text = figures.ok ? "cell_rise " + format(figures.cell_rise) + " ps against " +
                                            format(state.planned[0][k].interpolated) + " ps"
                                      : figures.reason;
        shown += (shown.empty() ? "" : "; ") + text + when_suffix(state.when);
        if (status.empty() || !figures.ok) status = state.planned[0][k].status;
      }
      double seconds = seconds_since(point_start);
      std::fprintf(stderr, "[%zu/%zu] unseen %s slew %g ps load %g fF: %s (%.1f s)\n", k + 1, points.size(),
                   group.c_str(), points[k].index_1, points[k].index_2, shown.c_str(), seconds);
      print_progress(progress_line(ProgressEntry{context.cell.name, "unseen", part.criterion, shown_group,
                                                 points[k].index_1, points[k].index_2, shown, status,
                                                 runner.runs() - runs_before, seconds, k + 1, points.size()}));
    }
  } else {
    auto points = select(context.constraint_index_1, context.constraint_index_2);
    struct StatePlan {
      const ConstraintTable* table = nullptr;
      std::unique_ptr<ConstraintSearch> search;
      std::vector<UnseenResult> planned;
    };
    std::vector<StatePlan> states;
    for (const ConstraintTable& table : constraint_list) {
      if (incomplete_whens.count(table.when())) continue;
      StatePlan state;
      state.table = &table;
      state.search = std::make_unique<ConstraintSearch>(context, runner, table);
      state.planned = plan_unseen(table_from_rows(rows, group, table.table_name(), ledger_path, table.when()), points);
      states.push_back(std::move(state));
    }
    SearchOptions options;
    options.warm_width_ps = 2.5;
    options.convergence = false;
    size_t total = points.size() * states.size();
    size_t done = 0;
    for (size_t k = 0; k < points.size(); ++k) {
      for (StatePlan& state : states) {
        const ConstraintTable& table = *state.table;
        ConstraintSearch& search = *state.search;
        auto point_start = std::chrono::steady_clock::now();
        UnseenResult& result = state.planned[k];
        EntryResult entry = search.measure(result.index_1, result.index_2, criterion, result.interpolated, options);
        SimulatedEntryProbe probe(search, result.index_1, result.index_2);
        std::string guard_text = measured_unseen_point(probe, table.arc_class, criterion, entry, result);
        part.rows.push_back(result);
        ++done;
        double seconds = seconds_since(point_start);
        std::string name = group + when_suffix(table.when());
        std::fprintf(stderr, "[%zu/%zu] unseen %s %s data %g ps clock %g ps: interpolated %s ps, direct %s%s (%d runs, %d cached, %.1f s) %s\n",
                     done, total, part.criterion.c_str(), name.c_str(), result.index_1, result.index_2,
                     format(result.interpolated).c_str(), result.direct ? (format(*result.direct) + " ps").c_str() : "none",
                     guard_text.c_str(), result.runs, entry.cache_hits, seconds, result.status.c_str());
        std::string shown = result.direct ? "direct " + format(*result.direct) + " ps, interpolated " +
                                                format(result.interpolated) + " ps" + guard_text
                                          : "";
        print_progress(progress_line(ProgressEntry{context.cell.name, "unseen", part.criterion,
                                                   shown_group + when_suffix(table.when()), result.index_1,
                                                   result.index_2, shown, result.status, result.runs, seconds, done,
                                                   total}));
      }
    }
  }
  write_unseen(out, part);

  // CI: the fresh direct values against the committed ones
  int misses = 0;
  if (!compare.empty()) {
    std::ostringstream lines;
    misses = compare_unseen(part, compare, group, incomplete, incomplete_whens, false, lines);
    if (!report.empty()) write_text(report, lines.str());
  }
  double seconds = seconds_since(start);
  std::fprintf(stderr, "%s: %zu results, %d runs, %d cached, %.1f s\n", out.c_str(), part.rows.size(), runner.runs(),
               runner.cache_hits(), seconds);
  size_t without_value = std::count_if(part.rows.begin(), part.rows.end(),
                                       [](const UnseenResult& row) { return !row.direct; });
  print_progress(progress_line(ProgressGroup{context.cell.name, "unseen", part.criterion, shown_group, part.rows.size(),
                                             without_value, runner.runs(), runner.cache_hits(), seconds}));
  runner.hand_back_cache();
  return misses == 0 ? 0 : 1;
}

int unseen_join(const std::string& cell_path, const std::string& ledger_path, const std::vector<std::string>& inputs,
                const std::string& out) {
  CellConfig cell = read_cell_config(cell_path);
  std::vector<UnseenFile> parts;
  for (const auto& path : inputs) parts.push_back(read_unseen(path));
  UnseenFile joined = join_unseen(parts);
  std::string hash = sha256_file(ledger_path);
  if (joined.ledger_sha256 != hash) {
    throw InputError(inputs.front() + ": stale: results judged ledger " + joined.ledger_sha256 + ", " + ledger_path +
                     " is now " + hash);
  }

  // The unconditioned tables' points from their side states' direct values; a table with an
  // entry without value has none
  auto rows = read_ledger(ledger_path);
  std::vector<UnseenResult> derived;
  for (const SideStateTables& item : side_state_tables(cell)) {
    bool measured = std::all_of(item.whens.begin(), item.whens.end(), [&](const std::string& when) {
      return table_complete(rows, item.group, item.table, when);
    });
    if (!measured || !table_complete(rows, item.group, item.table, "")) continue;
    auto points = unconditioned_unseen(joined.rows, rows, item.group, item.table, item.whens);
    derived.insert(derived.end(), points.begin(), points.end());
  }
  joined.rows.insert(joined.rows.end(), derived.begin(), derived.end());
  write_unseen(out, joined);
  return 0;
}

// The accuracy of every table of a ledger, from the committed ledger and unseen results
std::vector<TableAccuracy> assess_ledger(const CellContext& context, const std::string& ledger_path,
                                         const std::string& unseen_path) {
  auto rows = read_ledger(ledger_path);
  return assess_tables(rows, shipped_grids(context), read_unseen(unseen_path), sha256_file(ledger_path));
}

int accuracy(const std::vector<std::string>& cells, const std::vector<std::string>& criteria,
             const std::string& ledgers, const std::string& markdown) {
  std::ostringstream text;
  text << "<!-- Generated by `build/pushout accuracy` from the committed ledgers and unseen results; do not edit. -->\n"
       << "# Accuracy\n\n"
       << "Every table is judged three ways from the committed ledger (`ledger/CRITERION/CELL.csv`) and its unseen "
          "results (`ledger/CRITERION/CELL.unseen.csv`). Bisection minus the linear reference is given at the entry "
          "where it is largest, within 2 ps. The unseen error is the direct run minus the bilinear interpolation at the "
          "third point where it is largest against its bound (2 ps for constraints, 5% or 2 ps for delays and slews). "
          "The refinement estimate is h^2/8 times the curvature of the table's own second differences, and the "
          "inserted points are those the study added to the shipped grid. A table that misses any of the three is "
          "left out of its library and stands on `signoff/pending`.\n\n"
       << "| cell | criterion | group | table | entries | bisection - reference (ps) | at | unseen error (ps) | at | "
          "inserted index_1 | inserted index_2 | largest estimate (ps) / half bound | verdict |\n"
       << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  // A side state's table is named by its when, and the table derived from the side states as unconditioned.
  // A | in a when would end the Markdown cell, so it is escaped.
  auto cell_text = [](std::string text) {
    for (std::size_t at = 0; (at = text.find('|', at)) != std::string::npos; at += 2) text.insert(at, "\\");
    return text;
  };
  auto table_name = [&](const std::string& group, const std::string& when, bool unconditioned) {
    return group + (unconditioned ? " unconditioned" : cell_text(when_suffix(when)));
  };

  int missed = 0;
  // One row a table; a pulse-width table has one axis, the clock slew
  auto emit = [&](const CellContext& context, const std::string& criterion, const std::vector<TableAccuracy>& tables,
                  bool one_axis) {
    auto verdicts = table_verdicts(tables);
    auto at_text = [&](double index_1, double index_2, const char* pattern) {
      return one_axis ? format(index_1, pattern) : format(index_1, pattern) + ":" + format(index_2, pattern);
    };
    for (std::size_t k = 0; k < tables.size(); ++k) {
      const auto& table = tables[k];
      missed += !table.misses().empty();
      bool unconditioned = !table.set_by.empty();

      // An unconditioned table is refined through its side states, on their shared grid
      const TableAccuracy* refined = &table;
      if (unconditioned) {
        for (const auto& other : tables)
          if (other.group == table.group && other.table == table.table && !other.when.empty()) {
            refined = &other;
            break;
          }
      }
      text << "| " << context.cell.name << " | " << criterion << " | "
           << table_name(table.group, table.when, unconditioned) << " | " << table.table << " | " << table.entries
           << " | "
           << (table.constraint ? format(table.worst_reference_ps, "%+.3f") : std::string("")) << " | "
           << (table.constraint ? at_text(table.worst_reference_1, table.worst_reference_2, "%g") : std::string(""))
           << " | ";
      // A table without a value at some entry has neither unseen points nor a refinement estimate
      if (table.unseen.points > 0)
        text << format(table.unseen.worst_error_ps, "%+.3f") << " | "
             << at_text(table.unseen.worst_index_1, table.unseen.worst_index_2, "%.4g");
      else
        text << " | ";
      text << " | " << points_text(refined->inserted_1) << " | "
           << (one_axis ? std::string("one axis") : points_text(refined->inserted_2)) << " | ";
      if (unconditioned)
        text << "side states";
      else if (table.largest.half_bound_ps > 0)
        text << format(table.largest.estimate_ps, "%.3f") << " / " << format(table.largest.half_bound_ps, "%.3g");
      text << " | " << cell_text(verdicts[k]) << " |\n";
      std::fprintf(stderr, "%s %s %s %s: %s\n", context.cell.name.c_str(), criterion.c_str(),
                   table_name(table.group, table.when, unconditioned).c_str(), table.table.c_str(),
                   verdicts[k].c_str());
    }
  };
  std::vector<CellContext> contexts;
  for (const auto& cell_path : cells) contexts.push_back(load_cell_context(cell_path));
  std::vector<std::pair<std::string, UnseenFile>> unseen_files;
  std::map<std::pair<std::string, std::string>, std::vector<LedgerRow>> ledger_rows;
  for (const auto& context : contexts) {
    for (const auto& criterion : criteria) {
      std::string base = ledgers + "/" + criterion + "/" + context.cell.name;
      UnseenFile unseen = read_unseen(base + ".unseen.csv");
      auto& rows = ledger_rows[{context.cell.name, criterion}];
      rows = read_ledger(base + ".csv");
      auto tables = assess_tables(rows, shipped_grids(context), unseen, sha256_file(base + ".csv"));
      unseen_files.emplace_back(context.cell.name, std::move(unseen));
      emit(context, criterion, tables, false);

      // Pulse widths, where the cell has them: a ledger and unseen results of their own
      if (!context.cell.pulses.empty()) {
        // read_ledger fails on a missing file: a cell that lists pulse widths must have them judged
        auto pulse_rows = read_ledger(base + ".pulse.csv");
        emit(context, criterion,
             assess_pulse_tables(pulse_rows, context.pulse_index, read_unseen(base + ".pulse.unseen.csv"),
                                 sha256_file(base + ".pulse.csv")),
             true);
      }
    }
  }
  // The two criteria side by side, where a cell has both ledgers
  bool both = std::count(criteria.begin(), criteria.end(), "pushout") && std::count(criteria.begin(), criteria.end(), "passfail");
  if (both) {
    text << "\n## Push-out against pass-fail\n\n"
         << "Push-out minus pass-fail over the entries that both ledgers give a value. On a latch's hold, a glitch "
            "arc, the output does not switch and push-out is a glitch peak over the baseline's plus 5% of the swing, "
            "so the two criteria can coincide there. Push-out entries that are left without a value (unconverged "
            "or in error) are counted in their own column.\n\n"
            "A cliff entry is a push-out entry whose bracket closes on the capture cliff. Its nearer end does not "
            "capture while the passing end is still under 4.5%, so the value is the last capturing offset, where "
            "push-out and pass-fail coincide. An entry is ill-conditioned when push-out passes again nearer the edge "
            "after a failure in the linear reference's sweep, so its 5% limit is not a single crossing and can jump "
            "between neighbouring entries. Ill-conditioned entries are listed as DATA:CLOCK, and a ledger written "
            "before the reference recorded them shows \"not recorded\".\n\n"
         << "| cell | group | arc class | entries | median (ps) | least (ps) | at | greatest (ps) | at | "
            "push-out without value | cliff | ill-conditioned (5%) |\n"
         << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& context : contexts) {
      std::string name = context.cell.name;
      auto gaps = criterion_gaps(ledger_rows.at({name, "pushout"}), ledger_rows.at({name, "passfail"}));
      for (const auto& gap : gaps) {
        ArcClass arc_class = parse_constraint_group(context.cell, gap.group).arc_class;
        text << "| " << name << " | " << table_name(gap.group, gap.when, gap.unconditioned) << " | "
             << arc_class_name(arc_class) << " | " << gap.pairs << " | ";
        if (gap.pairs) {
          text << format(gap.median_ps, "%+.3f") << " | " << format(gap.least_ps, "%+.3f") << " | "
               << format(gap.least_1, "%g") << ":" << format(gap.least_2, "%g") << " | "
               << format(gap.greatest_ps, "%+.3f") << " | " << format(gap.greatest_1, "%g") << ":"
               << format(gap.greatest_2, "%g");
        } else {
          text << " |  |  |  | ";
        }
        text << " | " << gap.pushout_without_value << " | " << gap.cliff << " | ";
        if (!gap.nonmonotone_recorded) {
          text << "not recorded";
        } else if (gap.ill_conditioned.empty()) {
          text << "none";
        } else {
          text << gap.ill_conditioned.size() << ":";
          for (std::size_t k = 0; k < gap.ill_conditioned.size(); ++k)
            text << (k ? ", " : " ") << format(gap.ill_conditioned[k].first, "%g") << ":"
                 << format(gap.ill_conditioned[k].second, "%g");
        }
        text << " |\n";
      }
    }
  }

  // Guard sweeps of the unseen push-out points
  if (std::count(criteria.begin(), criteria.end(), "pushout")) {
    std::vector<std::pair<std::string, GuardCount>> counts;
    for (const auto& [cell, file] : unseen_files) counts.emplace_back(cell, unseen_guard(file));
    text << "\n## Unseen points moved by the guard\n\n"
         << "The guard checks each unseen push-out constraint point with a descending 5 ps sweep from 30 ps above the "
            "bisection's value (found), and where the sweep finds a failing window farther out, the direct value "
            "moves to that window's limit. The second table counts the points that had the guard, so results "
            "measured before the guard show as not guarded.\n\n";
    std::size_t moved = 0;
    for (const auto& item : counts) moved += item.second.moved.size();
    if (moved == 0)
      text << "The guard moved no point.\n";
    else
      text << "| cell | criterion | group | point | interpolated (ps) | found (ps) | direct (ps) | error (ps) |\n"
           << "|---|---|---|---|---|---|---|---|\n";
    for (std::size_t k = 0; k < counts.size(); ++k) {
      for (const auto& point : counts[k].second.moved) {
        text << "| " << counts[k].first << " | " << unseen_files[k].second.criterion << " | "
             << table_name(point.group, point.when, false) << " | "
             << format(point.index_1, "%.4g") << ":" << format(point.index_2, "%.4g") << " | "
             << format(point.interpolated, "%.3f") << " | " << format(*point.found, "%.3f") << " | "
             << format(*point.direct, "%.3f") << " | " << format(point.error(), "%+.3f") << " |\n";
      }
    }
    text << "\n| cell | criterion | push-out constraint points with the guard | moved |\n"
         << "|---|---|---|---|\n";
    for (std::size_t k = 0; k < counts.size(); ++k) {
      const auto& [cell, count] = counts[k];
      if (unseen_files[k].second.criterion != "pushout") continue;
      text << "| " << cell << " | pushout | " << count.guarded << " of " << count.points
           << (count.guarded == 0 ? ", not guarded" : "") << " | " << count.moved.size() << " |\n";
    }
  }

  // Side states of each table against each other, and which one sets the unconditioned table
  std::vector<std::tuple<std::string, std::string, SideStateSpread>> spreads;
  for (const auto& context : contexts)
    for (const auto& criterion : criteria)
      for (const SideStateTables& item : side_state_tables(context.cell))
        spreads.emplace_back(context.cell.name, criterion,
                             side_state_spread(ledger_rows.at({context.cell.name, criterion}), item.group, item.table,
                                               item.whens));
  if (!spreads.empty()) {
    text << "\n## Side states\n\n"
         << "Where the next state depends on inputs besides the data pin and the clock (SE and SI of a scan flop), "
            "we measure each arc in every side state of those inputs that the cell description lists, and its "
            "`when` gives the state in Liberty syntax. Each side state is a table of its own with every gate above, "
            "listed as GROUP when WHEN. The table that STA uses without a condition costs no run. At every point it "
            "takes the larger of the side states' values, the first state's on a tie, and the ledger's `set_by` "
            "names the state that set it. That table is listed as GROUP unconditioned. It is refined through its "
            "side states, so its row gives their shared grid's inserted points and no estimate of its own. Its "
            "unseen points are derived from theirs in the same way and are not counted by the guard. The side-state "
            "tables of a group and their unconditioned table are written or left out together, and a table left "
            "out for another's miss says so in its verdict. OpenSTA applies a "
            "conditional check whose condition no case analysis makes false, so one side state written alone would "
            "stand for both.\n\n"
         << "The first table below gives state 1 minus state 2 over the entries where both have a value, and counts "
            "the entries where either has none. The second counts, for each side state, the unconditioned entries "
            "that it sets.\n\n"
         << "| cell | criterion | group | table | state 1 | state 2 | entries | median (ps) | least (ps) | at | "
            "greatest (ps) | at | without value |\n"
         << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& [cell, criterion, spread] : spreads) {
      for (const auto& difference : spread.differences) {
        text << "| " << cell << " | " << criterion << " | " << spread.group << " | " << spread.table << " | "
             << cell_text(spread.whens.front()) << " | " << cell_text(difference.other) << " | " << difference.points
             << " | ";
        if (difference.points) {
          text << format(difference.median_ps, "%+.3f") << " | " << format(difference.least_ps, "%+.3f") << " | "
               << format(difference.least_1, "%g") << ":" << format(difference.least_2, "%g") << " | "
               << format(difference.greatest_ps, "%+.3f") << " | " << format(difference.greatest_1, "%g") << ":"
               << format(difference.greatest_2, "%g");
        } else {
          text << " |  |  |  | ";
        }
        text << " | " << difference.without_value << " |\n";
      }
    }
    text << "\n| cell | criterion | group | table | side state | unconditioned entries it sets | of |\n"
         << "|---|---|---|---|---|---|---|\n";
    for (const auto& [cell, criterion, spread] : spreads) {
      for (std::size_t k = 0; k < spread.whens.size(); ++k)
        text << "| " << cell << " | " << criterion << " | " << spread.group << " | " << spread.table << " | "
             << cell_text(spread.whens[k]) << " | " << spread.set_by[k] << " | " << spread.unconditioned << " |\n";
    }
  }

  std::fprintf(stderr, "%d tables miss a gate; each must be left out of its library and listed\n", missed);
  if (!markdown.empty()) write_text(markdown, text.str());
  return 0;
}

// The unmet list against the built cells, the libraries' left-out tables and the known misses
int pending_check(const std::string& pending_path, const std::vector<std::string>& built,
                  const std::vector<std::string>& omitted_folders, const std::string& misses_path,
                  const std::string& cells_folder) {
  std::map<std::string, std::vector<OmittedTable>> omitted;
  for (const auto& item : omitted_folders) {
    auto [criterion, folder] = named_path(item);
    for (const auto& cell : built) {
      auto tables = read_omitted(folder + "/" + cell + ".omitted");
      auto& list = omitted[criterion];
      list.insert(list.end(), tables.begin(), tables.end());
    }
  }
  // Constraint arcs of the built cells' descriptions; a row for any other arc is a part not built yet
  std::set<std::string> described;
  for (const auto& name : built) {
    CellConfig cell = read_cell_config(cells_folder + "/" + name + ".toml");
    for (const ArcConfig& arc : cell.arcs)
      if (arc.kind == "constraint")
        for (const char* edge : {"rise", "fall"})
          described.insert(name + "/" + arc.timing_type + "/" + arc.pin + "/" + edge);
    for (const PulseConfig& pulse : cell.pulses)
      for (const std::string& width : pulse.widths)
        described.insert(name + "/min_pulse_width/" + pulse.pin + "/" + (width == "high" ? "rise" : "fall"));
  }
  auto problems =
      pending_problems(read_pending(pending_path), built, omitted, read_gtest_report(misses_path), &described);
  for (const auto& problem : problems) std::fprintf(stderr, "pending: %s\n", problem.c_str());
  if (problems.empty()) std::fprintf(stderr, "pending: every row stands, every left-out table and known miss is listed\n");
  return problems.empty() ? 0 : 1;
}

int join(const std::string& cell_path, const std::string& criterion, const std::vector<std::string>& inputs,
         const std::vector<std::string>& reference_paths, const std::string& out) {
  CellConfig cell = read_cell_config(cell_path);
  std::vector<LedgerPart> parts;
  for (const auto& path : inputs) parts.push_back(read_ledger_part(path));
  check_join_parts(parts, cell, criterion, cell_path, kMeasureHash);
  std::vector<ReferencePart> references;
  for (const auto& path : reference_paths) references.push_back(read_reference_part(path));
  std::vector<LedgerRow> rows = join_ledger_parts(parts, cell.groups(), references);

  // Unconditioned tables of arcs with side states, derived from them without a run
  for (const SideStateTables& item : side_state_tables(cell)) {
    auto derived = unconditioned_rows(rows, item.group, item.table, item.whens);
    rows.insert(rows.end(), derived.begin(), derived.end());
  }

  // Every part was measured by this tool from this cell description
  ToolRecord tool;
  tool.command = "join";
  tool.cell = cell.name;
  tool.criterion = criterion;
  tool.measure_hash = kMeasureHash;
  tool.cell_hash = parts.front().cell_hash;
  tool.step_cap = kStepCapMeasuredEdges;

  // The ledger goes first, so that when the tool file fails, make's .DELETE_ON_ERROR removes
  // the new ledger instead of leaving it beside an older tool file.
  write_ledger(out, rows);
  write_tool_record(tool_path(out), tool);
  return 0;
}

// The tool file of a ledger whose parts are gone, from hashes found elsewhere
int tool_file(const std::string& cell_path, const std::string& criterion, const std::string& ledger_path,
              const ToolRecord& given) {
  read_ledger(ledger_path);
  ToolRecord tool = given;
  tool.command = "tool-file";
  tool.cell = read_cell_config(cell_path).name;
  tool.criterion = criterion_name(parse_criterion(criterion));
  write_tool_record(tool_path(ledger_path), tool);
  return 0;
}

int liberty(const std::string& cell_path, const std::string& criterion, const std::string& ledger_path,
            const std::string& unseen_path, const std::string& pulse_path, const std::string& pulse_unseen_path,
            const std::string& leakage_path, const std::string& omitted_path, const std::string& out) {
  CellContext context = load_cell_context(cell_path);
  auto rows = read_ledger(ledger_path);
  auto misses = accuracy_misses(assess_ledger(context, ledger_path, unseen_path));
  std::string generator = std::string(kVersion) + ", " + ledger_path;

  // Pulse widths and leakage join from their own ledgers; without one the part stays on the unmet list
  CellParts parts;
  if (!pulse_path.empty()) {
    auto pulse_rows = read_ledger(pulse_path);
    auto pulse_misses = accuracy_misses(assess_pulse_tables(pulse_rows, context.pulse_index,
                                                            read_unseen(pulse_unseen_path), sha256_file(pulse_path)));
    misses.insert(pulse_misses.begin(), pulse_misses.end());
    rows.insert(rows.end(), pulse_rows.begin(), pulse_rows.end());
    parts.pulse_width = true;
    generator += ", " + pulse_path;
  }
  if (!leakage_path.empty()) {
    auto leakage_rows = read_ledger(leakage_path);
    rows.insert(rows.end(), leakage_rows.begin(), leakage_rows.end());
    parts.leakage = true;
    generator += ", " + leakage_path;
  }

  std::vector<std::string> left_out;
  std::string text = write_cell_library(context.header, context.cell, context.size, rows, criterion, generator,
                                        &left_out, misses, parts);
  write_text(out, text);
  std::string omitted;
  for (const auto& item : left_out) {
    std::fprintf(stderr, "left out of %s: %s\n", out.c_str(), item.c_str());
    omitted += omitted_line(context.cell.name, item) + "\n";
  }
  if (!omitted_path.empty()) write_text(omitted_path, omitted);
  return 0;
}

int cache_merge(const std::string& into, const std::vector<std::string>& jobs) {
  MergeSummary summary = merge_run_caches(into, jobs);
  std::printf("%s: merged %d job caches, %lld rows, %lld new, %lld already present; %lld rows in all\n", into.c_str(),
              summary.files, static_cast<long long>(summary.rows), static_cast<long long>(summary.added),
              static_cast<long long>(summary.present), static_cast<long long>(summary.total));
  return 0;
}

int merge(const std::vector<std::string>& inputs, const std::string& name, const std::string& out) {
  write_text(out, merge_libraries(inputs, name, kVersion));
  return 0;
}

int sample(const std::string& cell_path, const std::string& criterion_text, const std::string& group,
           const std::string& ledger_path, const std::string& entries_text, double tolerance,
           const CacheFiles& cache, const std::string& report) {
  CellContext context = load_cell_context(cell_path);
  Criterion criterion = parse_criterion(criterion_text);
  std::vector<ConstraintTable> tables = constraint_tables(context.cell, group);
  auto rows = read_ledger(ledger_path);
  Runner runner(context.setup, context.thresholds, cache);
  std::vector<std::unique_ptr<ConstraintSearch>> searches;
  for (const ConstraintTable& table : tables)
    searches.push_back(std::make_unique<ConstraintSearch>(context, runner, table));

  std::ostringstream lines;
  int misses = 0;
  for (const auto& [table_index, entry] : in_every_table(parse_entries(entries_text), tables.size())) {
    const std::string when = tables[table_index].when();
    const std::string shown = group + when_suffix(when);
    const LedgerRow* ledger = find_row(rows, group, entry, when);
    if (!ledger) throw InputError(ledger_path + ": no entry " + shown + " " + format(entry.data_slew, "%g") + ":" +
                                  format(entry.clock_slew, "%g"));
    auto entry_start = std::chrono::steady_clock::now();
    auto result = searches[table_index]->measure(entry.data_slew, entry.clock_slew, criterion, std::nullopt);
    double seconds = seconds_since(entry_start);
    SampleVerdict verdict = sample_verdict(*ledger, result, tolerance);
    misses += !verdict.agree;
    std::string line = sample_line(verdict, criterion,
                                   shown + " " + format(entry.data_slew, "%g") + ":" + format(entry.clock_slew, "%g"),
                                   result, seconds);
    std::fprintf(stderr, "%s\n", line.c_str());
    lines << line << "\n";
  }
  if (!report.empty()) write_text(report, lines.str());
  runner.hand_back_cache();
  return misses == 0 ? 0 : 1;
}

int replay(const std::string& cell_path, const std::string& group, const std::string& ledger_path,
           const std::string& entries_text, const std::string& folder, const std::string& report) {
  CellContext context = load_cell_context(cell_path);
  std::vector<ConstraintTable> tables = constraint_tables(context.cell, group);
  auto rows = read_rows(ledger_path);
  Runner runner(context.setup, context.thresholds, kPrivateCache);
  std::vector<std::unique_ptr<ConstraintSearch>> searches;
  for (const ConstraintTable& table : tables)
    searches.push_back(std::make_unique<ConstraintSearch>(context, runner, table));

  // The replay's decks take the time-step cap of the tool that measured the ledger
  std::string step_cap = measuring_step_cap(ledger_path);

  // "all" replays every measured entry of the group that the ledger holds, in every side state;
  // an unconditioned entry takes the replay of the side state that set it
  std::vector<TableEntry> entries;
  if (entries_text == "all") {
    for (size_t index = 0; index < tables.size(); ++index)
      for (const auto& row : rows)
        if (row.group == group && row.set_by.empty() && row.when == tables[index].when())
          entries.push_back({index, {row.index_1, row.index_2}});
    if (entries.empty()) throw InputError(ledger_path + ": no entries of " + group);
  } else {
    entries = in_every_table(parse_entries(entries_text), tables.size());
  }

  std::ostringstream lines;
  int misses = 0;
  for (const auto& [table_index, entry] : entries) {
    const std::string when = tables[table_index].when();
    ConstraintSearch& search = *searches[table_index];
    const LedgerRow* ledger = find_row(rows, group, entry, when);
    std::string name = group + when_suffix(when) + " " + format(entry.data_slew, "%g") + ":" +
                       format(entry.clock_slew, "%g");
    if (ledger && left_out_entry(ledger->has_value, ledger->status)) {
      // The writer leaves a table with such an entry out, and signoff/pending lists it
      std::string line = "LEFT OUT " + name + " has no written value (" + ledger->status +
                         "), so its table is left out of the library";
      std::fprintf(stderr, "%s\n", line.c_str());
      lines << line << "\n";
      continue;
    }
    if (!ledger || !ledger->has_value) {
      // An entry of the fixed list that was not compared fails the gate
      ++misses;
      std::string line = "FAIL " + name + " has no written value to replay";
      std::fprintf(stderr, "%s\n", line.c_str());
      lines << line << "\n";
      continue;
    }
    std::string label = tables[table_index].side ? "_" + tables[table_index].side->label() : "";
    std::string run_folder = folder + "/" + group + label + "_" + format(entry.data_slew, "%g") + "_" +
                             format(entry.clock_slew, "%g");
    if (!ledger->step_divisor) throw InputError(ledger_path + ": " + name + " has no step_divisor");
    auto result = replay_pushout(search, entry.data_slew, entry.clock_slew, ledger->value, context.setup.vdd,
                                 context.thresholds, run_folder, *ledger->step_divisor,
                                 ledger->status == kCliffStatus, step_cap);
    misses += !result.pass;
    std::string line = replay_line(name, result);
    std::fprintf(stderr, "%s\n", line.c_str());
    lines << line << "\n";
  }
  if (!report.empty()) write_text(report, lines.str());
  return misses == 0 ? 0 : 1;
}

// A written library's constraint tables as it states them, re-measured and compared
int recheck(const std::string& cell_path, const std::string& criterion_text, const std::string& liberty_path,
            const std::string& omitted_path, const std::string& entries_text, double tolerance,
            const CacheFiles& cache, const std::string& report) {
  auto start = std::chrono::steady_clock::now();
  CellContext context = load_cell_context(cell_path);
  Criterion criterion = parse_criterion(criterion_text);
  Runner runner(context.setup, context.thresholds, cache);
  std::vector<RecheckEntry> entries;
  for (const auto& entry : parse_entries(entries_text)) entries.push_back({entry.data_slew, entry.clock_slew});

  auto measure = [&](const ConstraintTable& table, double data_slew, double clock_slew) {
    ConstraintSearch search(context, runner, table);
    return search.measure(data_slew, clock_slew, criterion, std::nullopt);
  };
  std::vector<std::string> omitted_arcs;
  for (const auto& table : read_omitted(omitted_path)) omitted_arcs.push_back(table.arc);
  RecheckReport result = recheck_library(liberty_path, context.cell, criterion_name(criterion), entries, tolerance,
                                         measure, omitted_arcs);
  std::string text;
  for (const auto& line : result.lines) {
    std::fprintf(stderr, "%s\n", line.c_str());
    text += line + "\n";
  }
  if (!report.empty()) write_text(report, text);
  std::fprintf(stderr, "recheck %s: %zu lines, %d misses, %d runs, %d cached, %.1f s\n", liberty_path.c_str(),
               result.lines.size(), result.misses, runner.runs(), runner.cache_hits(), seconds_since(start));
  runner.hand_back_cache();
  return result.misses == 0 ? 0 : 1;
}

int deck(const std::string& cell_path, const std::string& group, const std::string& when, double data_slew,
         double clock_slew, double offset, double load, int step_divisor, const std::string& out) {
  CellContext context = load_cell_context(cell_path);
  Runner runner(context.setup, context.thresholds, kPrivateCache);
  std::string text;
  if (group.rfind("delay.", 0) == 0) {
    const ArcConfig& arc = delay_arc(context, group);
    const SideState* side = nullptr;
    for (const SideState& item : arc.sides)
      if (item.when == when || item.label() == when) side = &item;
    if (!arc.sides.empty() && !side) throw InputError(cell_path + ": " + group + " has no side state \"" + when + "\"");
    if (arc.sides.empty() && !when.empty()) throw InputError(cell_path + ": " + group + " has no side states");
    text = standalone_deck(delay_point(context, arc, clock_slew, load, side).spec);
  } else if (group == "pins") {
    throw InputError("pins group has one deck per pin; name the pin's group as pins.PIN");
  } else if (group.rfind("pins.", 0) == 0) {
    text = standalone_deck(capacitance_point(context, group.substr(5)).spec);
  } else {
    ConstraintSearch search(context, runner, constraint_table(context.cell, group, when));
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

  // Cluster mode: the shared cache is only read and the job's new runs are handed back to its own file
  std::string job_cache;
  std::string job_cache_dir;
  auto add_job_cache_options = [&](CLI::App* command) {
    command->add_option("--job-cache", job_cache, "cluster mode: file that takes this job's new runs");
    command->add_option("--job-cache-dir", job_cache_dir,
                        "node-local folder for the job's runs while it runs; default $TMPDIR, else /tmp");
  };

  auto* characterise_command = app.add_subcommand("characterise", "measure one group of a cell into a ledger part");
  characterise_command->add_option("--cell", cell, "cell description")->required()->check(CLI::ExistingFile);
  characterise_command->add_option("--criterion", criterion, "pushout or passfail")->required();
  characterise_command->add_option("--group", group, "setup_rising.D.rise, delay.CLK.QN, pins, ...")->required();
  characterise_command->add_option("--out", out, "ledger part")->required();
  characterise_command->add_option("--entries", entries, "DATA:CLOCK slews, comma separated; default the grid");
  characterise_command->add_option("--cache", cache, "run cache");
  add_job_cache_options(characterise_command);
  bool refine = false;
  characterise_command->add_flag("--refine", refine, "insert midpoints where the bilinear estimate needs them");

  auto* join_command = app.add_subcommand("join", "join the ledger parts of one cell and criterion");
  join_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  join_command->add_option("--criterion", criterion)->required();
  join_command->add_option("--out", out)->required();
  std::vector<std::string> reference_parts;
  join_command->add_option("--references", reference_parts, "reference parts of the cell's constraint groups");
  join_command->add_option("parts", inputs)->required();

  ToolRecord tool;
  auto* tool_command = app.add_subcommand("tool-file", "write CELL.tool beside a ledger whose parts are gone");
  tool_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  tool_command->add_option("--criterion", criterion)->required();
  tool_command->add_option("--ledger", ledger, "joined ledger; the tool file takes its stem")->required();
  tool_command->add_option("--measure-hash", tool.measure_hash, "measure_hash of the ledger's parts")->required();
  tool_command->add_option("--cell-hash", tool.cell_hash, "cell_hash of the ledger's parts")->required();
  tool_command->add_option("--step-cap", tool.step_cap, "the measuring tool's time-step cap: 'fastest ramp' or 'measured edges'")
      ->required();
  tool_command->add_option("--ngspice", tool.ngspice, "ngspice version of the measuring runs, where known");
  tool_command->add_option("--note", tool.note, "one line on where the hashes came from");

  auto* liberty_command = app.add_subcommand("liberty", "write a cell's library from its ledger");
  liberty_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  liberty_command->add_option("--criterion", criterion)->required();
  liberty_command->add_option("--ledger", ledger)->required();
  liberty_command->add_option("--out", out)->required();
  std::string unseen_path;
  std::string omitted_path;
  liberty_command->add_option("--unseen", unseen_path, "committed unseen results of the ledger")->required();
  liberty_command->add_option("--omitted", omitted_path, "where the left-out tables are listed");
  std::string pulse_path;
  std::string pulse_unseen_path;
  std::string leakage_path;
  auto* pulse_option =
      liberty_command->add_option("--pulse", pulse_path, "pulse-width ledger of the cell under this criterion");
  liberty_command->add_option("--pulse-unseen", pulse_unseen_path, "committed unseen results of the pulse-width ledger")
      ->needs(pulse_option);
  pulse_option->needs("--pulse-unseen");
  liberty_command->add_option("--leakage", leakage_path, "leakage ledger of the cell, the same for both criteria");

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
  add_job_cache_options(sample_command);
  sample_command->add_option("--report", report);

  auto* replay_command = app.add_subcommand("replay", "replay written push-out entries in batch ngspice");
  replay_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  replay_command->add_option("--group", group)->required();
  replay_command->add_option("--ledger", ledger)->required();
  replay_command->add_option("--entries", entries, "DATA:CLOCK slews, or all")->required();
  replay_command->add_option("--folder", folder);
  replay_command->add_option("--report", report);

  std::string liberty_path;
  auto* recheck_command = app.add_subcommand("recheck", "re-measure every constraint table that a written library states");
  recheck_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  recheck_command->add_option("--criterion", criterion)->required();
  recheck_command->add_option("--liberty", liberty_path, "written library of the cell")->required();
  recheck_command->add_option("--omitted", omitted_path, "the tables that the writer left out of it")->required();
  recheck_command->add_option("--entries", entries, "DATA:CLOCK slews, comma separated")->required();
  recheck_command->add_option("--tolerance", tolerance, "ps");
  recheck_command->add_option("--cache", cache)->required();
  add_job_cache_options(recheck_command);
  recheck_command->add_option("--report", report);

  std::string shard;
  int coarse_steps = kReferenceCoarseSteps;
  std::string when;
  auto* reference_command = app.add_subcommand("reference", "linear reference sweeps of constraint entries");
  reference_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  reference_command->add_option("--group", group)->required();
  reference_command->add_option("--entries", entries, "DATA:CLOCK slews, comma separated; default the grid");
  reference_command->add_option("--when", when, "one side state, as its when or its label (SE0_SI1); default all");
  reference_command->add_option("--shard", shard, "K/N: the K-th of N shards, dealt by period");
  reference_command->add_option("--coarse-steps", coarse_steps, "1 ps steps a coarse step; 1 is the plain sweep");
  reference_command->add_option("--cache", cache, "run cache");
  add_job_cache_options(reference_command);
  reference_command->add_option("--out", out, "reference part")->required();
  std::vector<std::string> parts;
  std::vector<std::string> compare;
  reference_command->add_option("--parts", parts, "ledger parts whose entries are swept");
  reference_command->add_option("--compare", compare, "CRITERION=LEDGER whose committed references must agree");
  reference_command->add_option("--report", report);

  auto* kit_command = app.add_subcommand("kit-implied", "push-out of the kit's own constraints");
  kit_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  kit_command->add_option("--group", group)->required();
  kit_command->add_option("--cache", cache, "run cache");
  add_job_cache_options(kit_command);
  kit_command->add_option("--out", out)->required();

  double step = 0;
  auto* curve_command = app.add_subcommand("curve", "delay and capture of one entry from a quarter period to the cliff");
  curve_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  curve_command->add_option("--group", group, "constraint group of a delay arc")->required();
  curve_command->add_option("--when", when, "side state, as its when or its label (SE0_SI1)");
  curve_command->add_option("--data-slew", data_slew, "ps")->required();
  curve_command->add_option("--clock-slew", clock_slew, "ps")->required();
  curve_command->add_option("--step", step, "offset step in ps")->required();
  curve_command->add_option("--cache", cache, "run cache");
  add_job_cache_options(curve_command);
  curve_command->add_option("--out", out, "curve CSV")->required();

  std::string points = "all";
  std::string compare_path;
  auto* unseen_command = app.add_subcommand("unseen", "direct runs at the unseen points of one group");
  unseen_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  unseen_command->add_option("--criterion", criterion)->required();
  unseen_command->add_option("--group", group)->required();
  unseen_command->add_option("--ledger", ledger)->required();
  unseen_command->add_option("--points", points, "all, ci for both points of the first and last cell, or last for the two-thirds point of the last cell");
  unseen_command->add_option("--shard", shard, "K/N: every N-th of the selected points from the K-th");
  unseen_command->add_option("--cache", cache, "run cache");
  add_job_cache_options(unseen_command);
  unseen_command->add_option("--out", out, "unseen part")->required();
  unseen_command->add_option("--compare", compare_path, "committed results that the fresh values must agree with");
  unseen_command->add_option("--report", report);

  auto* unseen_join_command = app.add_subcommand("unseen-join", "join unseen parts against their ledger");
  unseen_join_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  unseen_join_command->add_option("--ledger", ledger)->required();
  unseen_join_command->add_option("--out", out)->required();
  unseen_join_command->add_option("parts", inputs)->required();

  std::vector<std::string> cells;
  std::vector<std::string> criteria;
  std::string ledgers = "ledger";
  std::string markdown;
  auto* accuracy_command = app.add_subcommand("accuracy", "judge every table by reference, unseen points and refinement");
  accuracy_command->add_option("--cell", cells)->required();
  accuracy_command->add_option("--criterion", criteria)->required();
  accuracy_command->add_option("--ledgers", ledgers, "folder of CRITERION/CELL.csv and CELL.unseen.csv");
  accuracy_command->add_option("--markdown", markdown, "report to write");

  std::string pending_path;
  std::vector<std::string> built;
  std::vector<std::string> omitted_folders;
  std::string misses_path;
  auto* pending_command = app.add_subcommand("pending-check", "check the unmet list");
  pending_command->add_option("--pending", pending_path)->required();
  pending_command->add_option("--built", built, "cells that are built")->required();
  pending_command->add_option("--omitted", omitted_folders, "CRITERION=FOLDER of CELL.omitted files")->required();
  pending_command->add_option("--misses", misses_path, "JSON report of the known-miss tests")->required();
  std::string cells_folder = "cells";
  pending_command->add_option("--cells", cells_folder, "folder of the built cells' descriptions");

  std::string into;
  auto* cache_merge_command =
      app.add_subcommand("cache-merge", "fold job caches into the shared cache and leave it readable by other hosts");
  cache_merge_command->add_option("--into", into, "shared run cache")->required();
  cache_merge_command->add_option("jobs", inputs, "job caches");

  auto* leakage_command = app.add_subcommand("leakage", "leakage power in every state of the kit's leakage_power groups");
  leakage_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  leakage_command->add_option("--out", out, "leakage ledger")->required();
  leakage_command->add_option("--cache", cache, "run cache");
  std::string deck_folder;
  leakage_command->add_option("--decks", deck_folder, "folder for each state's standalone decks");

  auto* groups_command = app.add_subcommand("groups", "print the ledger groups of a cell, one job each");
  groups_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);

  auto* deck_command = app.add_subcommand("deck", "write one point as a standalone deck");
  deck_command->add_option("--cell", cell)->required()->check(CLI::ExistingFile);
  deck_command->add_option("--group", group)->required();
  deck_command->add_option("--when", when, "side state, as its when or its label (SE0_SI1)");
  deck_command->add_option("--data-slew", data_slew);
  deck_command->add_option("--clock-slew", clock_slew);
  deck_command->add_option("--offset", offset);
  deck_command->add_option("--load", load);
  deck_command->add_option("--step-divisor", step_divisor);
  deck_command->add_option("--out", out)->required();

  PulseCommands pulse_commands;
  pulse_commands.add(app, cache);

  CLI11_PARSE(app, argc, argv);
  if (job_cache.empty() && !job_cache_dir.empty()) {
    std::fprintf(stderr, "pushout: --job-cache-dir needs --job-cache\n");
    return 2;
  }
  CacheFiles cache_files{cache, job_cache, job_cache_dir};
  try {
    if (pulse_commands.chosen()) return pulse_commands.run(cache_files);
    if (*characterise_command) return characterise(cell, criterion, group, out, entries, cache_files, refine);
    if (*join_command) return join(cell, criterion, inputs, reference_parts, out);
    if (*tool_command) return tool_file(cell, criterion, ledger, tool);
    if (*liberty_command)
      return liberty(cell, criterion, ledger, unseen_path, pulse_path, pulse_unseen_path, leakage_path, omitted_path,
                     out);
    if (*merge_command) return merge(inputs, name, out);
    if (*sample_command) return sample(cell, criterion, group, ledger, entries, tolerance, cache_files, report);
    if (*replay_command) return replay(cell, group, ledger, entries, folder, report);
    if (*recheck_command) return recheck(cell, criterion, liberty_path, omitted_path, entries, tolerance, cache_files, report);
    if (*reference_command)
      return reference(cell, group, when, entries, parts, shard, coarse_steps, cache_files, out, compare, report);
    if (*kit_command) return kit_implied(cell, group, cache_files, out);
    if (*curve_command) return curve(cell, group, when, data_slew, clock_slew, step, cache_files, out);
    if (*unseen_command)
      return unseen(cell, criterion, group, ledger, points, shard, cache_files, out, compare_path, report);
    if (*cache_merge_command) return cache_merge(into, inputs);
    if (*unseen_join_command) return unseen_join(cell, ledger, inputs, out);
    if (*leakage_command) return pl::leakage_command(cell, out, cache_files, deck_folder);
    if (*accuracy_command) return accuracy(cells, criteria, ledgers, markdown);
    if (*pending_command) return pending_check(pending_path, built, omitted_folders, misses_path, cells_folder);
    if (*groups_command) {
      for (const auto& item : read_cell_config(cell).groups()) std::printf("%s\n", item.c_str());
      return 0;
    }
    if (*deck_command) return deck(cell, group, when, data_slew, clock_slew, offset, load, step_divisor, out);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "pushout: %s\n", error.what());
    return 2;
  }
  return 0;
}
