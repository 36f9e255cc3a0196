#include "pulse/commands.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <memory>
#include <set>
#include <sstream>

#include "build_info.h"
#include "check/accuracy.h"
#include "check/compare.h"
#include "check/replay.h"
#include "common/error.h"
#include "common/progress.h"
#include "common/shard.h"
#include "grid/joint.h"
#include "grid/refine.h"
#include "grid/unseen.h"
#include "ledger/tool.h"
#include "search/pulse.h"
#include "search/runner.h"

namespace pl {

namespace {

std::string format(double value, const char* pattern = "%.4f") {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

double seconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

ProgressEntry one_axis(ProgressEntry entry) {
  entry.one_axis = true;
  return entry;
}

std::string when_suffix(const std::string& when) { return when.empty() ? "" : " when " + when; }

void write_text(const std::string& path, const std::string& text) {
  std::ofstream file(path);
  file << text;
  if (!file) throw InputError(path + ": cannot write");
}

// "5,10,20": slews in ps
std::vector<double> parse_slews(const std::string& text) {
  std::vector<double> slews;
  std::stringstream items(text);
  std::string item;
  while (std::getline(items, item, ',')) {
    std::size_t used = 0;
    double value = 0;
    try {
      value = std::stod(item, &used);
    } catch (const std::exception&) {
      used = 0;
    }
    if (used != item.size() || !(value > 0) || !std::isfinite(value))
      throw InputError("--slews: '" + item + "' is not a positive slew in ps");
    slews.push_back(value);
  }
  if (slews.empty()) throw InputError("--slews is empty");
  return slews;
}

bool on_axis(const std::vector<double>& axis, double value) {
  return std::any_of(axis.begin(), axis.end(), [&](double point) { return std::abs(point - value) < 1e-9; });
}

LedgerRow pulse_row(const PulseTable& table, double slew, const EntryResult& result) {
  LedgerRow row;
  row.group = table.group();
  row.when = table.when();
  row.pin = table.pin;
  row.related_pin = table.pin;
  row.timing_type = "min_pulse_width";
  row.table = table.table_name();
  row.index_1 = slew;
  row.index_2 = 0;
  row.has_value = result.ok;
  row.value = result.ok ? result.value_ps : 0;
  row.runs = result.runs;
  row.cache_hits = result.cache_hits;
  row.status = result.status;
  row.step_divisor = result.step_divisor;
  return row;
}

std::vector<GroupTable> group_tables(const std::vector<PulseTable>& tables) {
  std::vector<GroupTable> list;
  for (const PulseTable& table : tables) list.push_back({table.table_name(), table.when()});
  return list;
}

int characterise(const std::string& cell_path, const std::string& criterion_text, const std::string& group,
                 const std::string& out, const std::string& slews_text, const CacheFiles& cache, bool refine) {
  auto start = std::chrono::steady_clock::now();
  CellContext context = load_cell_context(cell_path);
  Criterion criterion = parse_criterion(criterion_text);
  std::vector<PulseTable> tables = pulse_tables(context.cell, group);
  Runner runner(context.setup, context.thresholds, cache);
  std::vector<std::unique_ptr<PulseSearch>> searches;
  for (const PulseTable& table : tables) searches.push_back(std::make_unique<PulseSearch>(context, runner, table));

  LedgerPart part;
  part.cell = context.cell.name;
  part.criterion = criterion_name(criterion);
  part.group = group;
  part.measure_hash = kMeasureHash;
  part.cell_hash = sha256_file(cell_path);

  std::vector<double> slews = slews_text.empty() ? context.pulse_index : parse_slews(slews_text);
  for (double slew : slews)
    if (!on_axis(context.pulse_index, slew))
      throw InputError("slew " + format(slew, "%g") + " ps is not on the pulse-width axis of " + context.liberty_path);

  // Each entry starts warm from the entries of its own table measured before it, except in a fixed list
  std::vector<std::vector<Neighbour>> known(tables.size());
  std::size_t done = 0, total = slews.size() * tables.size();
  auto measure = [&](std::size_t index, double slew) {
    auto entry_start = std::chrono::steady_clock::now();
    SearchOptions options;
    std::optional<double> warm;
    std::string how = "cold bracket";
    if (slews_text.empty()) {
      WarmBracket bracket = warm_bracket(slew, 1, known[index]);
      warm = bracket.centre_ps;
      options.warm_width_ps = bracket.half_width_ps;
      how = bracket.note;
    }
    EntryResult result = searches[index]->measure(slew, criterion, warm, options);
    part.rows.push_back(pulse_row(tables[index], slew, result));
    known[index].push_back({slew, 1, result.value_ps, result.ok});
    ++done;
    double seconds = seconds_since(entry_start);
    std::string shown = group + when_suffix(tables[index].when());
    std::fprintf(stderr, "[%zu/%zu] %s %s slew %g ps: %s (%d runs, %d cached, %.1f s) %s; %s\n", done, total,
                 part.criterion.c_str(), shown.c_str(), slew,
                 result.ok ? (format(result.value_ps) + " ps").c_str() : "no value", result.runs, result.cache_hits,
                 seconds, result.status.c_str(), how.c_str());
    print_progress(progress_line(one_axis(ProgressEntry{context.cell.name, "", part.criterion, shown, slew, 0,
                                               result.ok ? format(result.value_ps) + " ps" : "", result.status,
                                               result.runs, seconds, done, total})));
  };
  for (std::size_t index = 0; index < tables.size(); ++index)
    for (double slew : slews) measure(index, slew);

  // Midpoints where the linear estimate needs them, in every side state
  std::vector<double> axis = slews;
  for (int round = 0; refine && slews_text.empty(); ++round) {
    GroupPlan plan = plan_group(lift_one_axis(part.rows), group_tables(tables), context.pulse_index, kFlatAxis,
                                constraint_bound(), group);
    if (!plan.stop.empty()) {
      std::fprintf(stderr, "refinement %s ends after %d rounds: %s\n", group.c_str(), round, plan.stop.c_str());
      break;
    }
    if (!plan.insert_2.empty()) throw std::logic_error("refinement of a one-axis table planned a second axis");
    std::string inserted;
    for (double slew : plan.insert_1) inserted += (inserted.empty() ? "" : ", ") + format(slew, "%g");
    std::fprintf(stderr, "refinement %s round %d inserts slews %s\n", group.c_str(), round + 1, inserted.c_str());
    total += plan.insert_1.size() * tables.size();
    for (std::size_t index = 0; index < tables.size(); ++index)
      for (double slew : plan.insert_1) measure(index, slew);
  }

  write_ledger_part(out, part);
  int errors = 0;
  for (const auto& row : part.rows) errors += !row.has_value;
  double seconds = seconds_since(start);
  std::fprintf(stderr, "%s: %zu rows, %d without value, %d runs, %d cached, %.1f s\n", out.c_str(), part.rows.size(),
               errors, runner.runs(), runner.cache_hits(), seconds);
  print_progress(progress_line(ProgressGroup{context.cell.name, "", part.criterion, group, part.rows.size(),
                                             static_cast<std::size_t>(errors), runner.runs(), runner.cache_hits(),
                                             seconds}));
  runner.hand_back_cache();
  return 0;
}

const LedgerRow* find_pulse_row(const std::vector<LedgerRow>& rows, const std::string& group, const std::string& when,
                                double slew) {
  for (const auto& row : rows)
    if (row.group == group && row.when == when && row.set_by.empty() && std::abs(row.index_1 - slew) < 1e-9)
      return &row;
  return nullptr;
}

struct PulseEntry {
  std::size_t table = 0;
  double slew = 0;
};

int reference(const std::string& cell_path, const std::string& group, const std::string& when,
              const std::string& slews_text, const std::vector<std::string>& parts, const std::string& shard_text,
              int coarse_steps, const CacheFiles& cache, const std::string& out,
              const std::vector<std::string>& compare, const std::string& report) {
  auto start = std::chrono::steady_clock::now();
  CellContext context = load_cell_context(cell_path);
  std::vector<PulseTable> tables = pulse_tables(context.cell, group);
  if (!when.empty()) {
    if (!parts.empty()) throw InputError("--when goes with --slews or the axis, not with --parts");
    tables = {pulse_table(context.cell, group, when)};
  }
  Runner runner(context.setup, context.thresholds, cache);
  std::vector<std::unique_ptr<PulseSearch>> searches;
  for (const PulseTable& table : tables) searches.push_back(std::make_unique<PulseSearch>(context, runner, table));

  // Every entry of both criteria's parts, refined ones included, or a list in every side state
  std::vector<PulseEntry> entries;
  if (!parts.empty()) {
    std::set<std::pair<std::size_t, double>> found;
    for (const auto& path : parts) {
      LedgerPart part = read_ledger_part(path);
      if (part.group != group) throw InputError(path + ": part of group " + part.group + ", not " + group);
      for (const auto& row : part.rows) {
        auto table = std::find_if(tables.begin(), tables.end(),
                                  [&](const PulseTable& item) { return item.when() == row.when; });
        if (table == tables.end())
          throw InputError(path + ": row with when \"" + row.when + "\", which group " + group + " does not list");
        found.insert({static_cast<std::size_t>(table - tables.begin()), row.index_1});
      }
    }
    for (const auto& [table, slew] : found) entries.push_back({table, slew});
  } else {
    std::vector<double> slews = slews_text.empty() ? context.pulse_index : parse_slews(slews_text);
    for (std::size_t table = 0; table < tables.size(); ++table)
      for (double slew : slews) entries.push_back({table, slew});
  }
  if (!shard_text.empty()) {
    auto [index, count] = parse_shard(shard_text);
    std::vector<double> costs;
    for (const auto& item : entries) costs.push_back(searches[item.table]->initial_period(item.slew));
    std::vector<PulseEntry> mine;
    for (std::size_t position : shard_positions(costs, index, count)) mine.push_back(entries[position]);
    entries = mine;
  }
  std::vector<std::pair<Criterion, std::vector<LedgerRow>>> ledgers;
  for (const auto& item : compare) {
    auto equals = item.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == item.size())
      throw InputError("'" + item + "' is not CRITERION=PATH");
    ledgers.push_back({parse_criterion(item.substr(0, equals)), read_ledger(item.substr(equals + 1))});
  }

  ReferencePart part;
  part.cell = context.cell.name;
  part.group = group;
  part.measure_hash = kMeasureHash;
  part.cell_hash = sha256_file(cell_path);
  std::ostringstream lines;
  int misses = 0;
  std::size_t done = 0, without_value = 0;
  std::string shown_group = shard_text.empty() ? group : group + " shard " + shard_text;
  for (const auto& [table_index, slew] : entries) {
    auto entry_start = std::chrono::steady_clock::now();
    const std::string table_when = tables[table_index].when();
    const std::string shown = group + when_suffix(table_when);
    SweepResult result = sweep_pulse_entry(*searches[table_index], slew, coarse_steps);
    part.entries.push_back(reference_entry(table_when, slew, 0, result));
    ++done;
    without_value += !result.ok;
    double seconds = seconds_since(entry_start);
    std::string figures = result.ok ? "passfail " + format(result.passfail_ps) + " ps, pushout " +
                                          format(result.pushout_ps) + " ps" +
                                          (result.pushout_nonmonotone ? ", push-out passes again after a failure" : "")
                                    : "";
    std::fprintf(stderr, "[%zu/%zu] reference %s slew %g ps: %s (%d runs, %d cached, %.1f s) %s\n", done,
                 entries.size(), shown.c_str(), slew, result.ok ? figures.c_str() : "none", result.runs,
                 result.cache_hits, seconds, result.status.c_str());
    print_progress(progress_line(one_axis(ProgressEntry{context.cell.name, "reference", "", shown_group + when_suffix(table_when),
                                               slew, 0, figures, result.status, result.runs, seconds, done,
                                               entries.size()})));

    // Against the committed ledger: the same lattice width exactly, and bisection within 2 ps
    for (const auto& [criterion, rows] : ledgers) {
      std::string name = criterion_name(criterion) + " " + shown + " " + format(slew, "%g");
      misses += compare_reference(name, result, criterion, find_pulse_row(rows, group, table_when, slew), lines);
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

// Points one third and two thirds into every interval of the shipped axis
std::vector<UnseenPoint> pulse_points(const std::vector<double>& axis, const std::string& which,
                                      const UnseenShard& shard) {
  const std::vector<double> one_cell = {0, 3};
  std::vector<UnseenPoint> points;
  if (which == "all") points = unseen_points(axis, one_cell);
  else if (which == "ci") points = unseen_ci_points(axis, one_cell);
  else if (which == "last") points = {unseen_last_point(axis, one_cell)};
  else throw InputError("--points is all, ci or last, not '" + which + "'");
  return shard_points(points, shard);
}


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
  std::vector<LedgerRow> rows = read_ledger(ledger_path);
  std::vector<LedgerRow> lifted = lift_one_axis(rows);
  std::vector<PulseTable> tables = pulse_tables(context.cell, group);
  Runner runner(context.setup, context.thresholds, cache);
  std::vector<UnseenPoint> points = pulse_points(context.pulse_index, points_text, shard);
  std::string shown_group = shard_text.empty() ? group : group + " shard " + shard_text;

  UnseenFile part;
  part.cell = context.cell.name;
  part.criterion = criterion_name(criterion);
  part.ledger_sha256 = sha256_file(ledger_path);
  part.group = group;
  part.shard = shard;

  // A table with an entry without value is left out of the library and has no unseen point
  struct StatePlan {
    const PulseTable* table = nullptr;
    std::unique_ptr<PulseSearch> search;
    std::vector<UnseenResult> planned;
  };
  std::vector<StatePlan> states;
  std::vector<std::string> incomplete;
  std::set<std::string> incomplete_whens;
  for (const PulseTable& table : tables) {
    std::string entry = first_entry_without_value(rows, group, table.table_name(), table.when());
    if (!entry.empty()) {
      incomplete.push_back(table.table_name() + when_suffix(table.when()) + " has no value at " + entry);
      incomplete_whens.insert(table.when());
      std::fprintf(stderr, "unseen %s %s: %s, so the table has no unseen point\n", part.criterion.c_str(),
                   group.c_str(), incomplete.back().c_str());
      continue;
    }
    StatePlan state;
    state.table = &table;
    state.search = std::make_unique<PulseSearch>(context, runner, table);
    state.planned =
        plan_unseen(table_from_rows(lifted, group, table.table_name(), ledger_path, table.when()), points);
    for (UnseenResult& result : state.planned) result.index_2 = 0;
    states.push_back(std::move(state));
  }

  SearchOptions options;
  options.warm_width_ps = 2.5;
  options.convergence = false;
  std::size_t total = points.size() * states.size(), done = 0;
  for (std::size_t k = 0; k < points.size(); ++k) {
    for (StatePlan& state : states) {
      auto point_start = std::chrono::steady_clock::now();
      UnseenResult& result = state.planned[k];
      EntryResult entry = state.search->measure(result.index_1, criterion, result.interpolated, options);
      SimulatedPulseProbe probe(*state.search, result.index_1);
      std::string guard_text = measured_unseen_point(probe, ArcClass::Edge, criterion, entry, result);
      part.rows.push_back(result);
      ++done;
      double seconds = seconds_since(point_start);
      std::string name = group + when_suffix(state.table->when());
      std::fprintf(stderr, "[%zu/%zu] unseen %s %s slew %g ps: interpolated %s ps, direct %s%s (%d runs, %.1f s) %s\n",
                   done, total, part.criterion.c_str(), name.c_str(), result.index_1,
                   format(result.interpolated).c_str(),
                   result.direct ? (format(*result.direct) + " ps").c_str() : "none", guard_text.c_str(), result.runs,
                   seconds, result.status.c_str());
      std::string shown = result.direct ? "direct " + format(*result.direct) + " ps, interpolated " +
                                              format(result.interpolated) + " ps" + guard_text
                                        : "";
      print_progress(progress_line(one_axis(ProgressEntry{context.cell.name, "unseen", part.criterion,
                                                 shown_group + when_suffix(state.table->when()), result.index_1, 0,
                                                 shown, result.status, result.runs, seconds, done, total})));
    }
  }
  write_unseen(out, part);

  // CI: the fresh direct values against the committed ones
  int misses = 0;
  if (!compare.empty()) {
    std::ostringstream lines;
    misses = compare_unseen(part, compare, group, incomplete, incomplete_whens, true, lines);
    if (!report.empty()) write_text(report, lines.str());
  }
  double seconds = seconds_since(start);
  std::fprintf(stderr, "%s: %zu results, %d runs, %d cached, %.1f s\n", out.c_str(), part.rows.size(), runner.runs(),
               runner.cache_hits(), seconds);
  std::size_t without_value =
      std::count_if(part.rows.begin(), part.rows.end(), [](const UnseenResult& row) { return !row.direct; });
  print_progress(progress_line(ProgressGroup{context.cell.name, "unseen", part.criterion, shown_group,
                                             part.rows.size(), without_value, runner.runs(), runner.cache_hits(),
                                             seconds}));
  runner.hand_back_cache();
  return misses == 0 ? 0 : 1;
}

int join(const std::string& cell_path, const std::string& criterion, const std::vector<std::string>& inputs,
         const std::vector<std::string>& reference_paths, const std::string& out) {
  CellConfig cell = read_cell_config(cell_path);
  std::vector<LedgerPart> parts;
  for (const auto& path : inputs) parts.push_back(read_ledger_part(path));
  check_join_parts(parts, cell, criterion, cell_path, kMeasureHash);
  std::vector<ReferencePart> references;
  for (const auto& path : reference_paths) references.push_back(read_reference_part(path));
  std::vector<LedgerRow> rows = join_ledger_parts(parts, cell.pulse_groups(), references);
  std::vector<LedgerRow> derived = unconditioned_pulse_rows(cell_path, rows);
  rows.insert(rows.end(), derived.begin(), derived.end());

  ToolRecord tool;
  tool.command = "pulse-join";
  tool.cell = cell.name;
  tool.criterion = criterion;
  tool.measure_hash = kMeasureHash;
  tool.cell_hash = parts.front().cell_hash;
  tool.step_cap = kStepCapMeasuredEdges;
  write_ledger(out, rows);
  write_tool_record(tool_path(out), tool);
  return 0;
}

int unseen_join(const std::string& cell_path, const std::string& ledger_path, const std::vector<std::string>& inputs,
                const std::string& out) {
  CellConfig cell = read_cell_config(cell_path);
  std::vector<UnseenFile> parts;
  for (const auto& path : inputs) parts.push_back(read_unseen(path));
  UnseenFile joined = join_unseen(parts);
  if (joined.ledger_sha256 != sha256_file(ledger_path))
    throw InputError("unseen parts judged ledger " + joined.ledger_sha256 + ", not " + ledger_path);
  std::vector<LedgerRow> lifted = lift_one_axis(read_ledger(ledger_path));
  for (const PulseConfig& pulse : cell.pulses) {
    if (pulse.sides.size() < 2) continue;
    std::vector<std::string> whens;
    for (const SideState& side : pulse.sides) whens.push_back(side.when);
    for (const std::string& width : pulse.widths) {
      std::string table = width == "high" ? "rise_constraint" : "fall_constraint";
      auto derived = unconditioned_unseen(joined.rows, lifted, pulse.group(width), table, whens);
      joined.rows.insert(joined.rows.end(), derived.begin(), derived.end());
    }
  }
  write_unseen(out, joined);
  return 0;
}

// Listed entries measured afresh against the ledger: within the tolerance and with the same status
int sample(const std::string& cell_path, const std::string& criterion_text, const std::string& group,
           const std::string& ledger_path, const std::string& slews_text, double tolerance, const CacheFiles& cache,
           const std::string& report) {
  CellContext context = load_cell_context(cell_path);
  Criterion criterion = parse_criterion(criterion_text);
  std::vector<PulseTable> tables = pulse_tables(context.cell, group);
  std::vector<LedgerRow> rows = read_ledger(ledger_path);
  Runner runner(context.setup, context.thresholds, cache);
  std::ostringstream lines;
  int misses = 0;
  for (const PulseTable& table : tables) {
    PulseSearch search(context, runner, table);
    for (double slew : parse_slews(slews_text)) {
      std::string shown = group + when_suffix(table.when()) + " " + format(slew, "%g");
      const LedgerRow* ledger = find_pulse_row(rows, group, table.when(), slew);
      if (!ledger) throw InputError(ledger_path + ": no entry " + shown);
      auto entry_start = std::chrono::steady_clock::now();
      EntryResult result = search.measure(slew, criterion, std::nullopt);
      SampleVerdict verdict = sample_verdict(*ledger, result, tolerance);
      misses += !verdict.agree;
      std::string line = sample_line(verdict, criterion, shown, result, seconds_since(entry_start));
      std::fprintf(stderr, "%s\n", line.c_str());
      lines << line << "\n";
    }
  }
  if (!report.empty()) write_text(report, lines.str());
  runner.hand_back_cache();
  return misses == 0 ? 0 : 1;
}

// Written push-out widths in batch ngspice: every entry of the ledger ("all") or a list of slews
int replay(const std::string& cell_path, const std::string& group, const std::string& ledger_path,
           const std::string& slews_text, const std::string& folder, const std::string& report) {
  CellContext context = load_cell_context(cell_path);
  std::vector<PulseTable> tables = pulse_tables(context.cell, group);
  std::vector<LedgerRow> rows = read_ledger(ledger_path);
  Runner runner(context.setup, context.thresholds, kPrivateCache);
  std::vector<PulseEntry> entries;
  for (std::size_t index = 0; index < tables.size(); ++index) {
    if (slews_text == "all") {
      for (const auto& row : rows)
        if (row.group == group && row.set_by.empty() && row.when == tables[index].when())
          entries.push_back({index, row.index_1});
    } else {
      for (double slew : parse_slews(slews_text)) entries.push_back({index, slew});
    }
  }
  if (entries.empty()) throw InputError(ledger_path + ": no entries of " + group);

  std::ostringstream lines;
  int misses = 0;
  for (const auto& [index, slew] : entries) {
    const PulseTable& table = tables[index];
    std::string name = group + when_suffix(table.when()) + " " + format(slew, "%g");
    const LedgerRow* ledger = find_pulse_row(rows, group, table.when(), slew);
    std::string line;
    if (ledger && !ledger->has_value && !ledger->status.empty()) {
      line = "LEFT OUT " + name + " has no written value (" + ledger->status +
             "), so its table is left out of the library";
    } else if (!ledger || !ledger->has_value || !ledger->step_divisor) {
      ++misses;
      line = "FAIL " + name + " has no written value to replay";
    } else {
      PulseSearch search(context, runner, table);
      std::string run_folder = folder + "/" + group + "_" + table.side.label() + "_" + format(slew, "%g");
      ReplayResult result = replay_pulse(search, slew, ledger->value, context.setup.vdd, run_folder,
                                         *ledger->step_divisor, ledger->status == kCliffStatus);
      misses += !result.pass;
      line = replay_line(name, result);
    }
    std::fprintf(stderr, "%s\n", line.c_str());
    lines << line << "\n";
  }
  if (!report.empty()) write_text(report, lines.str());
  return misses == 0 ? 0 : 1;
}

// One run as a standalone deck for batch ngspice; the period defaults to the search's first one
int deck(const std::string& cell_path, const std::string& group, const std::string& when, double slew, double width,
         double period, int step_divisor, const std::string& out) {
  CellContext context = load_cell_context(cell_path);
  Runner runner(context.setup, context.thresholds, kPrivateCache);
  PulseSearch search(context, runner, pulse_table(context.cell, group, when));
  if (!(slew > 0) || !(width > 0) || step_divisor < 1)
    throw InputError("pulse-deck needs a positive --slew and --width and a step divisor of 1 or more");
  PulsePoint point = search.point(slew, width, period > 0 ? period : search.initial_period(slew), step_divisor);
  write_text(out, standalone_deck(point.spec));
  return 0;
}

}  // namespace

std::vector<LedgerRow> unconditioned_pulse_rows(const std::string& cell_path, const std::vector<LedgerRow>& rows) {
  CellConfig cell = read_cell_config(cell_path);
  std::vector<LedgerRow> derived;
  for (const PulseConfig& pulse : cell.pulses) {
    if (pulse.sides.size() < 2) continue;
    std::vector<std::string> whens;
    for (const SideState& side : pulse.sides) whens.push_back(side.when);
    for (const std::string& width : pulse.widths) {
      auto table = unconditioned_rows(rows, pulse.group(width), width == "high" ? "rise_constraint" : "fall_constraint",
                                      whens);
      derived.insert(derived.end(), table.begin(), table.end());
    }
  }
  return derived;
}

void PulseCommands::add(CLI::App& app, std::string& cache_path) {
  characterise_ = app.add_subcommand("pulse-characterise", "measure one pulse-width group of a cell into a ledger part");
  characterise_->add_option("--cell", cell_, "cell description")->required()->check(CLI::ExistingFile);
  characterise_->add_option("--criterion", criterion_, "pushout or passfail")->required();
  characterise_->add_option("--group", group_, "min_pulse_width.CLK.high or min_pulse_width.CLK.low")->required();
  characterise_->add_option("--cache", cache_path, "run cache");
  characterise_->add_option("--out", out_, "ledger part")->required();
  characterise_->add_option("--slews", slews_, "clock slews in ps, comma separated; default the axis");
  characterise_->add_flag("--refine", refine_, "insert midpoints where the linear estimate needs them");

  reference_ = app.add_subcommand("pulse-reference", "linear reference sweeps of pulse-width entries");
  reference_->add_option("--cell", cell_)->required()->check(CLI::ExistingFile);
  reference_->add_option("--group", group_)->required();
  reference_->add_option("--when", when_, "one side state, with --slews or the axis");
  reference_->add_option("--slews", slews_);
  reference_->add_option("--parts", parts_, "both criteria's parts of the group: their entries");
  reference_->add_option("--shard", shard_, "K/N");
  reference_->add_option("--coarse-steps", coarse_steps_, "1 for a plain 1 ps sweep");
  reference_->add_option("--compare", compares_, "CRITERION=LEDGER to compare with");
  reference_->add_option("--report", report_);
  reference_->add_option("--cache", cache_path, "run cache");
  reference_->add_option("--out", out_)->required();

  unseen_ = app.add_subcommand("pulse-unseen", "direct runs at the unseen points of one pulse-width group");
  unseen_->add_option("--cell", cell_)->required()->check(CLI::ExistingFile);
  unseen_->add_option("--criterion", criterion_)->required();
  unseen_->add_option("--group", group_)->required();
  unseen_->add_option("--ledger", ledger_, "the criterion's pulse ledger")->required()->check(CLI::ExistingFile);
  unseen_->add_option("--points", points_, "all, ci or last");
  unseen_->add_option("--shard", shard_, "K/N");
  unseen_->add_option("--compare", compare_, "committed unseen results");
  unseen_->add_option("--report", report_);
  unseen_->add_option("--cache", cache_path, "run cache");
  unseen_->add_option("--out", out_)->required();

  join_ = app.add_subcommand("pulse-join", "join the pulse-width parts of one cell and criterion");
  join_->add_option("--cell", cell_)->required()->check(CLI::ExistingFile);
  join_->add_option("--criterion", criterion_)->required();
  join_->add_option("--out", out_)->required();
  join_->add_option("--references", references_, "reference parts of the cell's pulse groups");
  join_->add_option("parts", inputs_)->required();

  unseen_join_ = app.add_subcommand("pulse-unseen-join", "join pulse-width unseen parts against their ledger");
  unseen_join_->add_option("--cell", cell_)->required()->check(CLI::ExistingFile);
  unseen_join_->add_option("--ledger", ledger_)->required()->check(CLI::ExistingFile);
  unseen_join_->add_option("--out", out_)->required();
  unseen_join_->add_option("parts", inputs_)->required();

  deck_ = app.add_subcommand("pulse-deck", "write one pulse run as a standalone deck");
  deck_->add_option("--cell", cell_)->required()->check(CLI::ExistingFile);
  deck_->add_option("--group", group_)->required();
  deck_->add_option("--when", when_, "side state, as its when or its label (D1)")->required();
  deck_->add_option("--slew", slew_, "clock slew in ps")->required();
  deck_->add_option("--width", width_, "pulse width in ps")->required();
  deck_->add_option("--period", period_, "period in ps; default the search's first");
  deck_->add_option("--step-divisor", step_divisor_);
  deck_->add_option("--out", out_)->required();

  sample_ = app.add_subcommand("pulse-sample", "measure listed pulse-width entries afresh and compare with the ledger");
  sample_->add_option("--cell", cell_)->required()->check(CLI::ExistingFile);
  sample_->add_option("--criterion", criterion_)->required();
  sample_->add_option("--group", group_)->required();
  sample_->add_option("--ledger", ledger_, "the criterion's pulse ledger")->required()->check(CLI::ExistingFile);
  sample_->add_option("--slews", slews_, "clock slews in ps")->required();
  sample_->add_option("--tolerance", tolerance_, "ps");
  sample_->add_option("--cache", cache_path, "run cache");
  sample_->add_option("--report", report_);

  replay_ = app.add_subcommand("pulse-replay", "replay written push-out pulse widths in batch ngspice");
  replay_->add_option("--cell", cell_)->required()->check(CLI::ExistingFile);
  replay_->add_option("--group", group_)->required();
  replay_->add_option("--ledger", ledger_, "the push-out pulse ledger")->required()->check(CLI::ExistingFile);
  replay_->add_option("--slews", slews_, "all, or clock slews in ps")->required();
  replay_->add_option("--folder", folder_);
  replay_->add_option("--report", report_);

  groups_ = app.add_subcommand("pulse-groups", "print the pulse-width groups of a cell, one job each");
  groups_->add_option("--cell", cell_)->required()->check(CLI::ExistingFile);
}

bool PulseCommands::chosen() const {
  return *characterise_ || *reference_ || *unseen_ || *join_ || *unseen_join_ || *groups_ || *deck_ || *replay_ || *sample_;
}

int PulseCommands::run(const CacheFiles& cache) const {
  if (*characterise_) return characterise(cell_, criterion_, group_, out_, slews_, cache, refine_);
  if (*reference_)
    return reference(cell_, group_, when_, slews_, parts_, shard_, coarse_steps_, cache, out_, compares_, report_);
  if (*unseen_) return unseen(cell_, criterion_, group_, ledger_, points_, shard_, cache, out_, compare_, report_);
  if (*join_) return join(cell_, criterion_, inputs_, references_, out_);
  if (*unseen_join_) return unseen_join(cell_, ledger_, inputs_, out_);
  if (*sample_) return sample(cell_, criterion_, group_, ledger_, slews_, tolerance_, cache, report_);
  if (*replay_) return replay(cell_, group_, ledger_, slews_, folder_, report_);
  if (*deck_) return deck(cell_, group_, when_, slew_, width_, period_, step_divisor_, out_);
  for (const auto& item : read_cell_config(cell_).pulse_groups()) std::printf("%s\n", item.c_str());
  return 0;
}

}  // namespace pl
