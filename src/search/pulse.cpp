#include "search/pulse.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

#include "common/error.h"

namespace pl {

namespace {

std::string number(double value, const char* format = "%.4g") {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

}  // namespace

std::string PulseTable::group() const { return "min_pulse_width." + pin + "." + (high ? "high" : "low"); }

std::string PulseTable::table_name() const { return high ? "rise_constraint" : "fall_constraint"; }

std::vector<PulseTable> pulse_tables(const CellConfig& cell, const std::string& group) {
  for (const PulseConfig& pulse : cell.pulses) {
    for (const std::string& width : pulse.widths) {
      if (pulse.group(width) != group) continue;
      std::vector<PulseTable> tables;
      for (const SideState& side : pulse.sides) tables.push_back({pulse.pin, pulse.data_pin, width == "high", side});
      return tables;
    }
  }
  throw InputError(cell.path + ": no pulse-width group '" + group + "' in this cell");
}

PulseTable pulse_table(const CellConfig& cell, const std::string& group, const std::string& when) {
  std::string listed;
  for (const PulseTable& table : pulse_tables(cell, group)) {
    if (table.side.when == when || table.side.label() == when) return table;
    listed += (listed.empty() ? "" : ", ") + ("\"" + table.side.when + "\"");
  }
  throw InputError(cell.path + ": group " + group + " has no side state \"" + when + "\"; it has " + listed);
}

bool first_edge_captures(const CellConfig& cell, bool high) {
  // A flop stores on its active edge; a latch captures on its opening edge, the first of a pulse
  // at its open level
  if (cell.storage == "latch") return high == cell.storage_clock.falling;
  return high != cell.storage_clock.falling;
}

PulseSearch::PulseSearch(const CellContext& context, Runner& runner, PulseTable table)
    : context_(context), runner_(runner), table_(std::move(table)) {}

double PulseSearch::initial_period(double slew) const {
  return 4 * std::max(100.0, context_.ramp(slew) + 2 * context_.cell.nominal_delay_ps);
}

PulsePoint PulseSearch::point(double slew, double width_ps, double period_ps, int step_divisor) const {
  const CellConfig& cell = context_.cell;
  double fast = context_.fastest_ramp();
  double ramp = context_.ramp(slew);
  double nominal = cell.nominal_delay_ps;
  bool high = table_.high;
  bool first_captures = first_edge_captures(cell, high);

  // Store, then the pulse a period later. Where the first edge captures, a full pulse stores the
  // old value; otherwise the clock starts at the pulse's level and its one edge to rest stores it.
  double store = 20 + fast / 2;
  double first = store + period_ps;
  double second = first + width_ps;
  Stimulus clock;
  if (first_captures) {
    clock.start_high = !high;
    clock.edges = {{store, fast, high}, {store + period_ps / 2, fast, !high}, {first, ramp, high}, {second, ramp, !high}};
  } else {
    clock.start_high = high;
    clock.edges = {{store, fast, !high}, {first, ramp, high}, {second, ramp, !high}};
  }

  // The data pin holds the opposite level through the store and takes the state's level a
  // quarter period before the pulse
  bool level = table_.side.level(table_.data_pin);
  Stimulus data;
  data.start_high = !level;
  data.edges = {{first - period_ps / 4, fast, level}};
  std::map<std::string, bool> inputs(table_.side.levels.begin(), table_.side.levels.end());
  bool next = cell.next_state_level(inputs);

  PulsePoint result;
  result.width_ps = width_ps;
  result.period_ps = period_ps;
  result.first_edge_ps = first;
  result.capture_edge_ps = first_captures ? first : second;
  result.capture_rising = first_captures ? high : !high;
  result.clock_ramp_ps = ramp;
  result.output_rising = next;

  auto& spec = result.spec;
  spec.setup = &context_.setup;
  spec.netlist = &context_.netlist;
  spec.title = "pushout-ledger pulse run: " + cell.name + " " + table_.group() + " when " + table_.side.when +
               ", clock slew " + number(slew) + " ps, width " + number(width_ps, "%.4f") + " ps, period " +
               number(period_ps, "%.2f") + " ps";
  spec.inputs[table_.pin] = clock;
  spec.inputs[table_.data_pin] = data;
  for (const auto& [pin, pin_level] : table_.side.levels)
    if (pin != table_.data_pin) spec.held.push_back({pin, pin_level});
  spec.output = cell.output;
  spec.load_ff = context_.delay_index_2.front();
  spec.stop_ps = std::max(result.capture_edge_ps + std::max(4 * nominal, ramp / 2 + 3 * nominal),
                          second + ramp / 2 + 3 * nominal);
  spec.max_step_ps = step_cap_ps(ramp) / step_divisor;
  spec.saved = {table_.pin, table_.data_pin, cell.output};

  // The capturing edge is the second of its sense in every run, as in the constraint deck
  spec.kind = "constraint";
  spec.clock_pin = table_.pin;
  spec.data_pin = table_.data_pin;
  spec.fields = {{"clock_pin", table_.pin},
                 {"output_pin", cell.output},
                 {"mid", number(context_.setup.vdd * context_.thresholds.delay_pct / 100, "%.6g")},
                 {"clock_edge", result.capture_rising ? "rise" : "fall"},
                 {"output_edge", result.output_rising ? "rise" : "fall"},
                 {"final_at", format_ps(spec.stop_ps - 0.01)}};
  return result;
}

Judgement judge_pulse_run(const PulsePoint& point, const RunFigures& run, double vdd, const Thresholds& thresholds,
                          Criterion criterion, double baseline_ps, bool checking) {
  if (run.error) return {Outcome::Error, -1, -1, run.reason};
  NodeFigures output = run.node(point.spec.output);
  double final_value = output.final_value;
  bool captured = point.output_rising ? final_value >= (1 - kPulseCaptureShare) * vdd
                                      : final_value <= kPulseCaptureShare * vdd;
  if (!captured) {
    std::string reason = "output ends the window at " + number(final_value) + " V, not within 10% of the new rail";
    if (checking) return {Outcome::Error, -1, -1, reason + " in a run that must capture"};
    return {Outcome::Fail, -1, -1, reason};
  }

  NodeFigures clock = run.node(point.spec.clock_pin);
  double from = point.capture_edge_ps - point.clock_ramp_ps / 2 - 1;
  double clock_time = first_crossing(clock.mid, point.capture_rising, from);
  if (clock_time < 0) return {Outcome::Error, -1, -1, "capturing clock edge missing"};
  double output_time = last_crossing(output.mid, point.output_rising, from);
  if (output_time < 0) return {Outcome::Error, -1, -1, "output ends on the new rail with no edge after the capturing one"};
  double delay = output_time - clock_time;
  if (criterion == Criterion::PassFail || baseline_ps <= 0) return {Outcome::Pass, delay, -1, "", true};
  double degradation = delay / baseline_ps - 1;
  if (degradation > kPushOutLimit)
    return {Outcome::Fail, delay, -1, "push-out " + number(degradation * 100, "%.3f") + "%", true};
  return {Outcome::Pass, delay, -1, "", true};
}

Judgement PulseSearch::judge_at(double slew, double width_ps, double period_ps, int step_divisor,
                                Criterion criterion, double reference, bool checking) {
  PulsePoint planned = point(slew, width_ps, period_ps, step_divisor);
  return judge_pulse_run(planned, runner_.run(planned.spec), context_.setup.vdd, context_.thresholds, criterion,
                         reference, checking);
}

Baseline PulseSearch::baseline(double slew, int step_divisor, double fixed_period) {
  double period = fixed_period > 0 ? fixed_period : initial_period(slew);
  for (int doubling = 0; doubling <= kMaxPeriodDoublings; ++doubling, period *= 2) {
    auto base = judge_at(slew, period / 2, period, step_divisor, Criterion::PushOut, 0, true);
    if (base.outcome != Outcome::Pass) return {false, "baseline: " + base.reason, period};
    if (fixed_period > 0) return {true, "", period, base.delay_ps, 0};
    auto flat = judge_at(slew, period / 2 + kFlatnessShiftPs, period, step_divisor, Criterion::PushOut, 0, true);
    if (flat.outcome != Outcome::Pass) return {false, "flatness run: " + flat.reason, period};
    if (baseline_flat(base.delay_ps, flat.delay_ps)) return {true, "", period, base.delay_ps, 0};
  }
  return {false, "baseline not flat after " + std::to_string(kMaxPeriodDoublings) + " period doublings", period};
}

EntryResult PulseSearch::measure(double slew, Criterion criterion, std::optional<double> warm_start,
                                 const SearchOptions& options) {
  SimulatedPulseProbe probe(*this, slew);
  return measure_entry(probe, ArcClass::Edge, criterion, warm_start, options);
}

std::string PulseSearch::converged(double slew, Criterion criterion, double value_ps, double period_ps,
                                   int step_divisor) {
  SimulatedPulseProbe probe(*this, slew);
  return converged_entry(probe, ArcClass::Edge, criterion, value_ps, period_ps, step_divisor);
}

SweepResult sweep_pulse_entry(PulseSearch& search, double slew, int coarse_steps) {
  Runner& runner = search.runner();
  const CellContext& context = search.context();
  int runs_before = runner.runs();
  int hits_before = runner.cache_hits();
  auto finish = [&](SweepResult result) {
    result.runs = runner.runs() - runs_before;
    result.cache_hits = runner.cache_hits() - hits_before;
    return result;
  };

  Baseline base = search.baseline(slew, 1);
  if (!base.ok) {
    SweepResult failed;
    failed.status = "error: " + base.reason;
    failed.period_ps = base.period_ps;
    return finish(failed);
  }

  // From a quarter period down to the narrowest pulse
  double origin = base.period_ps / 4;
  int last_step = static_cast<int>(std::floor((origin - kNarrowestPulsePs) / kReferenceFinePs + 1e-9));
  SweepResult result = linear_sweep(origin, kReferenceFinePs, coarse_steps, last_step, [&](double width, bool first) {
    PulsePoint planned = search.point(slew, width, base.period_ps);
    RunFigures run = runner.run(planned.spec);
    Judgement passfail = judge_pulse_run(planned, run, context.setup.vdd, context.thresholds, Criterion::PassFail,
                                         base.delay_ps, first);
    Judgement pushout = judge_pulse_run(planned, run, context.setup.vdd, context.thresholds, Criterion::PushOut,
                                        base.delay_ps, first);
    SweepJudgement verdict;
    verdict.passfail = passfail.outcome;
    verdict.pushout = pushout.outcome;
    verdict.reason = passfail.outcome == Outcome::Error ? passfail.reason : pushout.reason;
    return verdict;
  });
  result.period_ps = base.period_ps;
  return finish(result);
}

}  // namespace pl
