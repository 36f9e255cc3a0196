#include "search/constraint.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

#include "common/error.h"

namespace pl {

Criterion parse_criterion(const std::string& name) {
  if (name == "pushout") return Criterion::PushOut;
  if (name == "passfail") return Criterion::PassFail;
  throw InputError("unknown criterion '" + name + "' (pushout or passfail)");
}

std::string criterion_name(Criterion criterion) {
  return criterion == Criterion::PushOut ? "pushout" : "passfail";
}

std::string outcome_name(Outcome outcome) {
  switch (outcome) {
    case Outcome::Pass: return "pass";
    case Outcome::Fail: return "fail";
    default: return "error";
  }
}

static std::string number(double value, const char* format = "%.4g") {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

std::string arc_class_name(ArcClass arc_class) {
  switch (arc_class) {
    case ArcClass::ClosingEdge: return "closing edge";
    case ArcClass::Glitch: return "glitch";
    default: return "edge";
  }
}

bool ConstraintTable::setup() const { return timing_type.rfind("setup", 0) == 0; }

bool ConstraintTable::clock_rising() const {
  return timing_type.size() > 7 && timing_type.substr(timing_type.size() - 7) == "_rising";
}

std::string ConstraintTable::table_name() const {
  return data_rising ? "rise_constraint" : "fall_constraint";
}

std::string ConstraintTable::group() const {
  return timing_type + "." + pin + "." + (data_rising ? "rise" : "fall");
}

ArcClass constraint_arc_class(const CellConfig& cell, const std::string& timing_type,
                              const std::string& related_pin) {
  if (cell.storage != "latch" || related_pin != cell.storage_clock.pin) return ArcClass::Edge;
  bool falling = timing_type.size() > 8 && timing_type.substr(timing_type.size() - 8) == "_falling";
  if (falling != cell.storage_clock.falling) return ArcClass::Edge;
  return timing_type.rfind("setup", 0) == 0 ? ArcClass::ClosingEdge : ArcClass::Glitch;
}

static const ArcConfig& constraint_arc(const CellConfig& cell, const std::string& group, bool& rising) {
  for (const auto& arc : cell.arcs) {
    if (arc.kind != "constraint") continue;
    for (bool edge : {true, false}) {
      if (arc.timing_type + "." + arc.pin + "." + (edge ? "rise" : "fall") == group) {
        rising = edge;
        return arc;
      }
    }
  }
  throw InputError(cell.path + ": no constraint group '" + group + "' in this cell");
}

ConstraintTable parse_constraint_group(const CellConfig& cell, const std::string& group) {
  bool rising = true;
  const ArcConfig& arc = constraint_arc(cell, group, rising);
  ConstraintTable table;
  table.timing_type = arc.timing_type;
  table.pin = arc.pin;
  table.related_pin = arc.related_pin;
  table.data_rising = rising;
  table.arc_class = constraint_arc_class(cell, arc.timing_type, arc.related_pin);
  return table;
}

std::vector<ConstraintTable> constraint_tables(const CellConfig& cell, const std::string& group) {
  bool rising = true;
  const ArcConfig& arc = constraint_arc(cell, group, rising);
  ConstraintTable plain = parse_constraint_group(cell, group);
  if (arc.sides.empty()) return {plain};
  std::vector<ConstraintTable> tables;
  for (const SideState& side : arc.sides) {
    ConstraintTable table = plain;
    table.side = side;
    tables.push_back(table);
  }
  return tables;
}

ConstraintTable constraint_table(const CellConfig& cell, const std::string& group, const std::string& when) {
  std::vector<ConstraintTable> tables = constraint_tables(cell, group);
  std::string listed;
  for (const ConstraintTable& table : tables) {
    if (!table.side && when.empty()) return table;
    if (table.side && (table.side->when == when || table.side->label() == when)) return table;
    if (table.side) listed += (listed.empty() ? "" : ", ") + ("\"" + table.side->when + "\"");
  }
  if (listed.empty())
    throw InputError(cell.path + ": group " + group + " has no side states, so no when \"" + when + "\"");
  throw InputError(cell.path + ": group " + group + " has no side state \"" + when + "\"; it has " + listed);
}

static Judgement judge_glitch_run(const ConstraintPoint& point, const RunFigures& run, double vdd,
                                  const Thresholds& thresholds, Criterion criterion, double baseline_v,
                                  bool checking) {
  NodeFigures output = run.node(point.spec.output);
  double low = vdd * thresholds.lower_pct / 100;
  double high = vdd * thresholds.upper_pct / 100;
  double final_value = output.final_value;
  if (final_value > low && final_value < high) {
    return {Outcome::Error, -1, -1, "output ends the window between the rails at " + number(final_value) + " V"};
  }
  bool ends_right = point.output_rising ? final_value >= high : final_value <= low;

  Judgement judgement;
  judgement.glitch_v = glitch_peak(run.extremes("window"), point.output_rising ? vdd : 0);
  std::string glitch = "glitch " + number(judgement.glitch_v * 1000, "%.2f") + " mV";
  bool moved = first_crossing(output.mid, !point.output_rising, point.window_from_ps) >= 0;

  // Checking runs must hold the output near its rail
  if (checking) {
    if (moved || !ends_right) {
      judgement.reason = "output transition in a checking run of a glitch arc";
    } else if (judgement.glitch_v >= kGlitchChecking * vdd) {
      judgement.reason = glitch + " in a checking run, at or over 5% of the swing";
    } else {
      judgement.outcome = Outcome::Pass;
    }
    return judgement;
  }

  judgement.outcome = Outcome::Fail;
  if (!ends_right) {
    judgement.reason = "output ended on the wrong rail";
  } else if (judgement.glitch_v >= kGlitchPassFail * vdd) {
    judgement.reason = "output left its rail, " + glitch;
  } else if (criterion == Criterion::PushOut && judgement.glitch_v >= baseline_v + kGlitchPushOut * vdd) {
    judgement.reason = glitch + " against the baseline's " + number(baseline_v * 1000, "%.2f") + " mV";
  } else {
    judgement.outcome = Outcome::Pass;
  }
  return judgement;
}

Judgement judge_constraint_run(const ConstraintPoint& point, const RunFigures& run, double vdd,
                               const Thresholds& thresholds, Criterion criterion, double baseline,
                               bool checking) {
  if (run.error) return {Outcome::Error, -1, -1, run.reason};
  if (point.arc_class == ArcClass::Glitch)
    return judge_glitch_run(point, run, vdd, thresholds, criterion, baseline, checking);

  NodeFigures output = run.node(point.spec.output);
  double low = vdd * thresholds.lower_pct / 100;
  double high = vdd * thresholds.upper_pct / 100;

  // Ended between the rails: the window was too short to call it
  double final_value = output.final_value;
  if (final_value > low && final_value < high) {
    return {Outcome::Error, -1, -1, "output ends the window between the rails at " + number(final_value) + " V"};
  }
  bool ends_high = final_value >= high;

  // A flop's delay runs from the test clock edge, a latch's closing-edge delay from the data edge
  double from = 0;
  double start_time = 0;
  if (point.arc_class == ArcClass::ClosingEdge) {
    NodeFigures data = run.node(point.spec.data_pin);
    from = point.data_edge_ps - point.data_ramp_ps / 2 - 1;
    start_time = first_crossing(data.mid, point.data_rising, from);
    if (start_time < 0) return {Outcome::Error, -1, -1, "data edge missing"};
  } else {
    NodeFigures clock = run.node(point.spec.saved.front());
    bool clock_rising = point.spec.inputs.at(point.spec.saved.front()).start_high == false;
    from = point.test_edge_ps - point.clock_ramp_ps / 2 - 1;
    start_time = first_crossing(clock.mid, clock_rising, from);
    if (start_time < 0) return {Outcome::Error, -1, -1, "test clock edge missing"};
  }

  double output_time = last_crossing(output.mid, point.output_rising, from);
  if (output_time < 0) {
    if (checking) return {Outcome::Error, -1, -1, "no output edge in a run that must switch"};
    return {Outcome::Fail, -1, -1, "output stayed on its old rail"};
  }
  double delay = output_time - start_time;
  if (ends_high != point.output_rising) {
    if (checking) return {Outcome::Error, delay, -1, "output ended on the wrong rail in a run that must switch"};
    return {Outcome::Fail, delay, -1, "output ended on the wrong rail"};
  }
  if (criterion == Criterion::PassFail || baseline <= 0) return {Outcome::Pass, delay, -1, "", true};

  double degradation = delay / baseline - 1;
  if (degradation > kPushOutLimit) {
    return {Outcome::Fail, delay, -1, "push-out " + number(degradation * 100, "%.3f") + "%", true};
  }
  return {Outcome::Pass, delay, -1, "", true};
}

bool bracket_done(double pass_ps, double fail_ps, Criterion criterion, double pass_degradation, bool by_offset,
                  bool fail_captured) {
  double width = pass_ps - fail_ps;
  if (width > kResolutionPs) return false;
  if (by_offset || criterion == Criterion::PassFail || !fail_captured || width <= kFinestBracketPs) return true;
  return pass_degradation >= kPushOutLimit - kPushOutBand;
}

std::string closed_bracket_status(Criterion criterion, bool by_offset, double pass_degradation,
                                  bool fail_captured) {
  if (criterion != Criterion::PushOut || by_offset || pass_degradation >= kPushOutLimit - kPushOutBand) return "ok";
  if (!fail_captured) return kCliffStatus;
  return "unconverged: push-out " + number(pass_degradation * 100, "%.3f") +
         "% at the passing end, outside 5 +- 0.5%: the delay jumps past the limit within 1 fs";
}

bool baseline_flat(double baseline_ps, double further_ps) {
  return std::abs(further_ps - baseline_ps) <= kFlatnessTolerance * baseline_ps;
}

ConstraintSearch::ConstraintSearch(const CellContext& context, Runner& runner, ConstraintTable table)
    : context_(context), runner_(runner), table_(std::move(table)) {}

double constraint_step_cap_ps(ArcClass arc_class, double fastest_ramp_ps, double data_ramp_ps,
                              double clock_ramp_ps) {
  if (arc_class == ArcClass::Edge) return step_cap_ps(data_ramp_ps, clock_ramp_ps);
  return step_cap_ps(fastest_ramp_ps);
}

namespace {

// Distance on the slew axes, which are geometric
double slew_distance(double from, double to) { return std::abs(std::log(to / from)); }

// Nearest of the slews, the smaller one on a tie, so that the choice never depends on the order
std::optional<double> nearest_slew(const std::vector<double>& slews, double target) {
  std::optional<double> best;
  for (double slew : slews) {
    if (!best || slew_distance(slew, target) < slew_distance(*best, target) - 1e-12) best = slew;
  }
  return best;
}

// Two nearest of the slews, in ascending order
std::optional<std::pair<double, double>> nearest_two(std::vector<double> slews, double target) {
  if (slews.size() < 2) return std::nullopt;
  std::stable_sort(slews.begin(), slews.end(), [&](double a, double b) {
    return slew_distance(a, target) < slew_distance(b, target) - 1e-12;
  });
  return std::make_pair(std::min(slews[0], slews[1]), std::max(slews[0], slews[1]));
}

}  // namespace

WarmBracket warm_bracket(double data_slew, double clock_slew, const std::vector<Neighbour>& known) {
  WarmBracket result;
  auto cold = [&](const std::string& why) {
    result.centre_ps.reset();
    result.note = "cold bracket: " + why;
    return result;
  };

  // Table of values, refusing garbled neighbours
  std::map<std::pair<double, double>, double> table;
  for (const auto& neighbour : known) {
    char where[64];
    std::snprintf(where, sizeof where, "%g:%g", neighbour.data_slew, neighbour.clock_slew);
    if (!(neighbour.data_slew > 0) || !(neighbour.clock_slew > 0) || !std::isfinite(neighbour.data_slew) ||
        !std::isfinite(neighbour.clock_slew))
      return cold(std::string("neighbour at ") + where + " has no valid slews");
    if (!neighbour.has_value) continue;
    if (!std::isfinite(neighbour.value_ps))
      return cold(std::string("neighbour at ") + where + " has no finite value");
    auto [at, fresh] = table.emplace(std::make_pair(neighbour.data_slew, neighbour.clock_slew), neighbour.value_ps);
    if (!fresh && at->second != neighbour.value_ps)
      return cold(std::string("neighbour at ") + where + " is given twice with different values");
  }
  table.erase({data_slew, clock_slew});
  if (table.empty()) return cold("no neighbour with a value");

  auto value = [&](double data, double clock) -> std::optional<double> {
    auto found = table.find({data, clock});
    if (found == table.end()) return std::nullopt;
    return found->second;
  };
  std::vector<double> row;     // clock slews known at this data slew
  std::vector<double> column;  // data slews known at this clock slew
  for (const auto& [at, figure] : table) {
    if (at.first == data_slew) row.push_back(at.second);
    if (at.second == clock_slew) column.push_back(at.first);
  }
  char text[160];

  // Plane through the nearest row neighbour and the two entries beside them in another row
  if (auto side = nearest_slew(row, clock_slew)) {
    std::vector<double> rows;
    for (double other : column) {
      if (value(other, *side)) rows.push_back(other);
    }
    if (auto other = nearest_slew(rows, data_slew)) {
      result.centre_ps = *value(data_slew, *side) + *value(*other, clock_slew) - *value(*other, *side);
      result.half_width_ps = kPlaneWarmWidthPs;
      std::snprintf(text, sizeof text, "plane through %g:%g, %g:%g and %g:%g", data_slew, *side, *other, clock_slew,
                    *other, *side);
      result.note = text;
      return result;
    }
  }

  // Line through two neighbours of the row, or else of the column, linear in slew
  auto line = [&](const std::vector<double>& slews, double target, bool along_row) -> bool {
    auto two = nearest_two(slews, target);
    if (!two) return false;
    auto [a, b] = *two;
    double value_a = along_row ? *value(data_slew, a) : *value(a, clock_slew);
    double value_b = along_row ? *value(data_slew, b) : *value(b, clock_slew);
    double centre = value_a + (value_b - value_a) * (target - a) / (b - a);
    double nearer = slew_distance(a, target) <= slew_distance(b, target) ? value_a : value_b;
    result.centre_ps = centre;
    result.half_width_ps = std::max(kLineWarmWidthPs, std::abs(centre - nearer) / 2);
    std::snprintf(text, sizeof text, "line through %g:%g and %g:%g", along_row ? data_slew : a,
                  along_row ? a : clock_slew, along_row ? data_slew : b, along_row ? b : clock_slew);
    result.note = text;
    return true;
  };
  if (line(row, clock_slew, true) || line(column, data_slew, false)) return result;

  // The nearest neighbour alone
  std::optional<std::pair<double, double>> best;
  double best_distance = 0;
  for (const auto& [at, figure] : table) {
    double distance = slew_distance(at.first, data_slew) + slew_distance(at.second, clock_slew);
    if (!best || distance < best_distance - 1e-12) {
      best = at;
      best_distance = distance;
    }
  }
  result.centre_ps = table[*best];
  result.half_width_ps = kNeighbourWarmWidthPs;
  std::snprintf(text, sizeof text, "neighbour %g:%g", best->first, best->second);
  result.note = text;
  return result;
}

double ConstraintSearch::initial_period(double data_slew, double clock_slew) const {
  double ramps = (context_.ramp(data_slew) + context_.ramp(clock_slew)) / 2;
  return 4 * std::max(100.0, ramps + 2 * context_.cell.nominal_delay_ps);
}

ConstraintPoint ConstraintSearch::point(double data_slew, double clock_slew, double offset_ps,
                                        double period_ps, int step_divisor, bool data_rising) const {
  const auto& cell = context_.cell;
  double fast = context_.fastest_ramp();
  double clock_ramp = context_.ramp(clock_slew);
  double data_ramp = context_.ramp(data_slew);
  double nominal = cell.nominal_delay_ps;
  bool active_rising = table_.clock_rising();

  // Store edge, opposite edge, test edge
  double store_edge = 20 + fast / 2;
  double test_edge = store_edge + period_ps;
  Stimulus clock;
  clock.start_high = !active_rising;
  clock.edges = {{store_edge, fast, active_rising},
                 {store_edge + period_ps / 2, fast, !active_rising},
                 {test_edge, clock_ramp, active_rising}};

  // Setup: the stored value, then the new one at the offset before the test edge.
  // Hold: the new value is set up half a period early and taken back at the offset after it.
  Stimulus data;
  double data_edge;
  bool captured;
  if (table_.setup()) {
    data.start_high = !data_rising;
    data_edge = test_edge - offset_ps;
    data.edges = {{data_edge, data_ramp, data_rising}};
    captured = data_rising;
  } else {
    bool stored = data_rising;
    data.start_high = stored;
    data_edge = test_edge + offset_ps;
    data.edges = {{test_edge - period_ps / 2 + fast, fast, !stored}, {data_edge, data_ramp, stored}};
    captured = !stored;
  }

  ConstraintPoint result;
  result.arc_class = table_.arc_class;
  result.test_edge_ps = test_edge;
  result.clock_ramp_ps = clock_ramp;
  result.data_edge_ps = data_edge;
  result.data_ramp_ps = data_ramp;
  result.data_rising = data_rising;
  result.output_rising = cell.output_inverted ? !captured : captured;
  result.offset_ps = offset_ps;
  result.period_ps = period_ps;

  auto& spec = result.spec;
  spec.setup = &context_.setup;
  spec.netlist = &context_.netlist;
  spec.title = "pushout-ledger constraint run: " + cell.name + " " + table_.group() +
               (table_.side ? " when " + table_.side->when : "") + (data_rising == table_.data_rising ? "" : " (opposite data edge)") + ", data slew " +
               number(data_slew) + " ps, clock slew " + number(clock_slew) + " ps, offset " +
               number(offset_ps, "%.4f") + " ps, period " + number(period_ps, "%.2f") + " ps";
  spec.inputs[table_.related_pin] = clock;
  spec.inputs[table_.pin] = data;
  if (table_.side) spec.held = table_.side->levels;
  spec.output = cell.output;
  spec.load_ff = context_.delay_index_2.front();
  spec.stop_ps = std::max(test_edge + std::max(4 * nominal, clock_ramp / 2 + 3 * nominal),
                          data_edge + data_ramp / 2 + 3 * nominal);
  spec.max_step_ps = constraint_step_cap_ps(table_.arc_class, fast, data_ramp, clock_ramp) / step_divisor;
  spec.saved = {table_.related_pin, table_.pin, cell.output};

  // Standalone figures. A find at the stop time itself can fall outside the run by rounding, so
  // the last value is read 10 fs earlier.
  spec.clock_pin = table_.related_pin;
  spec.data_pin = table_.pin;
  std::string mid = number(context_.setup.vdd * context_.thresholds.delay_pct / 100, "%.6g");
  std::string final_at = format_ps(spec.stop_ps - 0.01);
  switch (table_.arc_class) {
    case ArcClass::Edge:
      // The second active clock edge is the test edge
      spec.kind = "constraint";
      spec.fields = {{"clock_pin", table_.related_pin},
                     {"output_pin", cell.output},
                     {"mid", mid},
                     {"clock_edge", active_rising ? "rise" : "fall"},
                     {"output_edge", result.output_rising ? "rise" : "fall"},
                     {"final_at", final_at}};
      break;
    case ArcClass::ClosingEdge:
      // D has one edge in a setup run
      spec.kind = "closing";
      spec.fields = {{"data_pin", table_.pin},
                     {"output_pin", cell.output},
                     {"mid", mid},
                     {"data_edge", data_rising ? "rise" : "fall"},
                     {"output_edge", result.output_rising ? "rise" : "fall"},
                     {"final_at", final_at}};
      break;
    case ArcClass::Glitch: {
      // The window opens with the closing edge, or with D where D moves first
      result.window_from_ps = std::min(test_edge - clock_ramp / 2, data_edge - data_ramp / 2) - 1;
      spec.kind = "glitch";
      spec.extremes = {{"window", cell.output, result.window_from_ps, spec.stop_ps - 0.01}};
      spec.fields = {{"output_pin", cell.output},
                     {"window_from", format_ps(result.window_from_ps)},
                     {"final_at", final_at}};
      break;
    }
  }
  return result;
}

Judgement ConstraintSearch::run_and_judge(const ConstraintPoint& point, Criterion criterion,
                                          double baseline_ps, bool must_switch) {
  RunFigures run = runner_.run(point.spec);
  return judge_constraint_run(point, run, context_.setup.vdd, context_.thresholds, criterion,
                              baseline_ps, must_switch);
}

Judgement ConstraintSearch::judge_at(double data_slew, double clock_slew, double offset_ps, double period_ps,
                                     int step_divisor, Criterion criterion, double reference, bool checking) {
  return run_and_judge(point(data_slew, clock_slew, offset_ps, period_ps, step_divisor), criterion, reference,
                       checking);
}

Baseline ConstraintSearch::baseline(double data_slew, double clock_slew, int step_divisor,
                                    double fixed_period) {
  // Same output edge as the one pushed out
  bool baseline_edge = table_.data_rising;

  double period = fixed_period > 0 ? fixed_period : initial_period(data_slew, clock_slew);
  for (int doubling = 0; doubling <= kMaxPeriodDoublings; ++doubling, period *= 2) {
    auto base_point = point(data_slew, clock_slew, period / 4, period, step_divisor, baseline_edge);
    auto base = run_and_judge(base_point, Criterion::PushOut, 0, true);
    if (base.outcome != Outcome::Pass) return {false, "baseline: " + base.reason, period};
    if (fixed_period > 0) return {true, "", period, base.delay_ps, base.glitch_v};

    auto flat_point =
        point(data_slew, clock_slew, period / 4 + kFlatnessShiftPs, period, step_divisor, baseline_edge);
    auto flat = run_and_judge(flat_point, Criterion::PushOut, 0, true);
    if (flat.outcome != Outcome::Pass) return {false, "flatness run: " + flat.reason, period};
    bool flat_enough = table_.by_offset() ? std::abs(flat.glitch_v - base.glitch_v) <= kGlitchFlatnessV
                                          : baseline_flat(base.delay_ps, flat.delay_ps);
    if (flat_enough) return {true, "", period, base.delay_ps, base.glitch_v};
  }
  return {false, "baseline not flat after " + std::to_string(kMaxPeriodDoublings) + " period doublings",
          period};
}

namespace {

std::string step_name(int step_divisor) {
  switch (step_divisor) {
    case 1: return "full step";
    case 2: return "half step";
    case 4: return "quarter step";
    case 8: return "eighth step";
    default: return "step / " + std::to_string(step_divisor);
  }
}

// One bisection of an entry at one step: baseline, both probes, warm bracket, halving
struct Search {
  std::string error;
  Baseline base;
  Bracket bracket;
};

Search search_entry(EntryProbe& probe, ArcClass arc_class, Criterion criterion, std::optional<double> warm_start,
                    double warm_width_ps, int step_divisor) {
  Search found;
  found.base = probe.baseline(step_divisor, 0);
  if (!found.base.ok) {
    found.error = "error: " + found.base.reason;
    return found;
  }
  double period = found.base.period_ps;
  double reference = found.base.figure(arc_class);
  Bracket& bracket = found.bracket;
  auto judge = [&](double offset, bool checking) {
    return probe.judge(offset, period, step_divisor, criterion, reference, checking);
  };

  // Both ends of the search must behave before bisection
  bracket.pass_ps = period / 4;
  bracket.fail_ps = probe.far_offset_ps(period);
  auto quarter = judge(bracket.pass_ps, true);
  if (quarter.outcome != Outcome::Pass) {
    found.error = "error: quarter-period probe " + outcome_name(quarter.outcome) + " " + quarter.reason;
    return found;
  }
  bracket.pass_delay_ps = quarter.delay_ps;

  // The far side is probed only when no nearer offset has failed
  bool fail_seen = false;
  auto probe_far_side = [&]() {
    auto far = judge(bracket.fail_ps, false);
    if (far.outcome == Outcome::Error) {
      found.error = "error: far-side probe " + far.reason;
      return false;
    }
    if (far.outcome == Outcome::Pass) {
      found.error = "error: no failing offset within a quarter period";
      return false;
    }
    bracket.fail_captured = far.captured;
    fail_seen = true;
    return true;
  };
  if (!warm_start && !probe_far_side()) return found;

  // Warm bracket around a neighbour's result, widened until its ends pass and fail
  if (warm_start) {
    for (double width = warm_width_ps; *warm_start + width < bracket.pass_ps; width *= 2) {
      double offset = *warm_start + width;
      auto probe_run = judge(offset, false);
      if (probe_run.outcome == Outcome::Error) {
        found.error = "error: at " + number(offset) + " ps " + probe_run.reason;
        return found;
      }
      if (probe_run.outcome == Outcome::Pass) {
        bracket.pass_ps = offset;
        bracket.pass_delay_ps = probe_run.delay_ps;
        break;
      }
      if (offset > bracket.fail_ps) {
        bracket.fail_ps = offset;
        bracket.fail_captured = probe_run.captured;
        fail_seen = true;
      }
    }
    for (double width = warm_width_ps; *warm_start - width > bracket.fail_ps; width *= 2) {
      double offset = *warm_start - width;
      if (offset >= bracket.pass_ps) continue;
      auto probe_run = judge(offset, false);
      if (probe_run.outcome == Outcome::Error) {
        found.error = "error: at " + number(offset) + " ps " + probe_run.reason;
        return found;
      }
      if (probe_run.outcome == Outcome::Fail) {
        bracket.fail_ps = offset;
        bracket.fail_captured = probe_run.captured;
        fail_seen = true;
        break;
      }
      bracket.pass_ps = offset;
      bracket.pass_delay_ps = probe_run.delay_ps;
    }
    if (!fail_seen && !probe_far_side()) return found;
  }

  found.error = bisect_bracket(probe, arc_class, criterion, found.base, step_divisor, bracket);
  return found;
}

}  // namespace

std::string bisect_bracket(EntryProbe& probe, ArcClass arc_class, Criterion criterion, const Baseline& base,
                           int step_divisor, Bracket& bracket) {
  bool by_offset = arc_class == ArcClass::Glitch;
  double reference = base.figure(arc_class);
  while (!bracket_done(bracket.pass_ps, bracket.fail_ps, criterion, bracket.pass_delay_ps / base.delay_ps - 1,
                       by_offset, bracket.fail_captured)) {
    double offset = (bracket.pass_ps + bracket.fail_ps) / 2;
    auto run = probe.judge(offset, base.period_ps, step_divisor, criterion, reference, false);
    if (run.outcome == Outcome::Error) return "error: at " + number(offset) + " ps " + run.reason;
    if (run.outcome == Outcome::Pass) {
      bracket.pass_ps = offset;
      bracket.pass_delay_ps = run.delay_ps;
    } else {
      bracket.fail_ps = offset;
      bracket.fail_captured = run.captured;
    }
  }
  return "";
}

EntryResult measure_entry(EntryProbe& probe, ArcClass arc_class, Criterion criterion,
                          std::optional<double> warm_start, const SearchOptions& options) {
  int runs_before = probe.runs();
  int hits_before = probe.cache_hits();
  EntryResult result;
  auto finish = [&](const std::string& status) {
    result.ok = status == "ok" || status == kCliffStatus;
    result.status = status;
    result.runs = probe.runs() - runs_before;
    result.cache_hits = probe.cache_hits() - hits_before;
    return result;
  };

  // A failed proof sends the entry back to bisection at half the step, warm from its result
  bool by_offset = arc_class == ArcClass::Glitch;
  std::optional<double> warm = warm_start;
  double warm_width = options.warm_width_ps;
  std::string unproven;
  for (int retry = 0, divisor = 1;; ++retry, divisor *= 2) {
    result.step_divisor = divisor;
    Search found = search_entry(probe, arc_class, criterion, warm, warm_width, divisor);
    result.period_ps = found.base.period_ps;
    result.baseline_ps = found.base.delay_ps;
    result.baseline_glitch_v = found.base.glitch_v;
    if (!found.error.empty()) return finish(found.error);

    const Bracket& bracket = found.bracket;
    result.value_ps = bracket.pass_ps;
    std::string status = closed_bracket_status(criterion, by_offset,
                                               bracket.pass_delay_ps / found.base.delay_ps - 1,
                                               bracket.fail_captured);
    if (status.rfind("unconverged", 0) == 0) return finish(status + ", at " + number(bracket.pass_ps, "%.4f") + " ps");
    if (!options.convergence) return finish(status);

    std::string proof = converged_entry(probe, arc_class, criterion, bracket.pass_ps, found.base.period_ps,
                                        2 * divisor);
    if (proof.empty()) return finish(status);
    unproven += (unproven.empty() ? "" : "; measured again at " + step_name(divisor) + ", ") + proof;
    if (retry == kMaxStepRetries) return finish("unconverged: " + unproven);
    warm = bracket.pass_ps;
    warm_width = kRetryWarmWidthPs;
  }
}

std::string converged_entry(EntryProbe& probe, ArcClass arc_class, Criterion criterion, double value_ps,
                            double period_ps, int step_divisor) {
  // The baseline, then 0.5 ps either side of the result
  Baseline base = probe.baseline(step_divisor, period_ps);
  if (!base.ok) return step_name(step_divisor) + " " + base.reason;
  double reference = base.figure(arc_class);
  auto outer = probe.judge(value_ps + kConvergenceProbePs, period_ps, step_divisor, criterion, reference, false);
  auto inner = probe.judge(value_ps - kConvergenceProbePs, period_ps, step_divisor, criterion, reference, false);
  if (outer.outcome == Outcome::Pass && inner.outcome == Outcome::Fail) return "";
  return step_name(step_divisor) + " gives " + outcome_name(outer.outcome) + " at +0.5 ps and " +
         outcome_name(inner.outcome) + " at -0.5 ps from " + number(value_ps, "%.4f") + " ps";
}

EntryResult ConstraintSearch::measure(double data_slew, double clock_slew, Criterion criterion,
                                      std::optional<double> warm_start, const SearchOptions& options) {
  SimulatedEntryProbe entry(*this, data_slew, clock_slew);
  return measure_entry(entry, table_.arc_class, criterion, warm_start, options);
}

std::string ConstraintSearch::converged(double data_slew, double clock_slew, Criterion criterion,
                                        double value_ps, double period_ps, int step_divisor) {
  SimulatedEntryProbe entry(*this, data_slew, clock_slew);
  return converged_entry(entry, table_.arc_class, criterion, value_ps, period_ps, step_divisor);
}

}  // namespace pl
