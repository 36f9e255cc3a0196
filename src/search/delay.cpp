#include "search/delay.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>

#include "common/error.h"

namespace pl {

static std::string number(double value, const char* format = "%.4g") {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

namespace {

DelayPoint clock_delay_point(const CellContext& context, const ArcConfig& arc, double clock_slew, double load_ff,
                             const SideState* side) {
  const auto& cell = context.cell;
  double fast = context.fastest_ramp();
  double clock_ramp = context.ramp(clock_slew);
  double nominal = cell.nominal_delay_ps;
  bool active_rising = arc.timing_type == "rising_edge";

  // Heavy loads stretch the output edge, so the period grows with the load
  double settle = 2 * nominal + 10 * load_ff;
  double period = 4 * std::max(100.0, (fast + clock_ramp) / 2 + settle);

  // Initial store, then one test edge for each output direction
  double first = 20 + fast / 2;
  double edge_a = first + period;
  double edge_b = first + 2 * period;
  Stimulus clock;
  clock.start_high = !active_rising;
  clock.edges = {{first, fast, active_rising},
                 {first + period / 2, fast, !active_rising},
                 {edge_a, clock_ramp, active_rising},
                 {edge_a + period / 2, fast, !active_rising},
                 {edge_b, clock_ramp, active_rising}};

  // D changes a quarter period before each test edge and stays a quarter period after it
  std::string data_pin;
  for (const auto& other : cell.arcs) {
    if (other.kind == "constraint" && other.related_pin == arc.related_pin) data_pin = other.pin;
  }
  if (data_pin.empty()) data_pin = cell.data_in;
  if (side) data_pin = side->drive;
  if (data_pin.empty()) throw InputError(cell.path + ": delay arc has no constrained data pin to drive");
  Stimulus data;
  data.start_high = false;
  data.edges = {{edge_a - period / 4, fast, true}, {edge_b - period / 4, fast, false}};

  DelayPoint result;
  bool a_high = cell.output_inverted ? false : true;
  result.input_pin = arc.related_pin;
  result.rise_edge_ps = a_high ? edge_a : edge_b;
  result.fall_edge_ps = a_high ? edge_b : edge_a;
  result.rise_input_rising = active_rising;
  result.fall_input_rising = active_rising;
  result.input_ramp_ps = clock_ramp;

  auto& spec = result.spec;
  spec.setup = &context.setup;
  spec.netlist = &context.netlist;
  spec.title = "pushout-ledger delay run: " + cell.name + " " + arc.related_pin + " to " + arc.pin +
               (side ? " when " + side->when : "") + ", clock slew " + number(clock_slew) + " ps, load " +
               number(load_ff) + " fF";
  spec.inputs[arc.related_pin] = clock;
  spec.inputs[data_pin] = data;
  if (side) spec.held = side->levels;
  spec.output = arc.pin;
  spec.load_ff = load_ff;
  spec.stop_ps = edge_b + clock_ramp / 2 + settle + 4 * nominal;
  spec.max_step_ps = step_cap_ps(clock_ramp);
  spec.saved = {arc.related_pin, arc.pin};

  const auto& thresholds = context.thresholds;
  double vdd = context.setup.vdd;
  std::string low = number(vdd * thresholds.lower_pct / 100, "%.6g");
  std::string high = number(vdd * thresholds.upper_pct / 100, "%.6g");
  spec.kind = "delay";
  spec.clock_pin = arc.related_pin;
  spec.data_pin = data_pin;
  spec.fields = {{"clock_pin", arc.related_pin},
                 {"output_pin", arc.pin},
                 {"mid", number(vdd * thresholds.delay_pct / 100, "%.6g")},
                 {"clock_edge", active_rising ? "rise" : "fall"},
                 {"a_edge", a_high ? "rise" : "fall"},
                 {"b_edge", a_high ? "fall" : "rise"},
                 {"a_from", a_high ? low : high},
                 {"a_to", a_high ? high : low},
                 {"b_from", a_high ? high : low},
                 {"b_to", a_high ? low : high}};
  return result;
}

DelayPoint transparent_point(const CellContext& context, const ArcConfig& arc, double input_slew, double load_ff) {
  const auto& cell = context.cell;
  if (cell.storage != "latch" || arc.related_pin != cell.data_in)
    throw InputError(cell.path + ": combinational arc " + arc.related_pin + " to " + arc.pin +
                     " is not the data path of a latch");
  if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate")
    throw InputError(cell.path + ": combinational arc " + arc.related_pin + " to " + arc.pin + " is " +
                     arc.timing_sense + ", expected positive_unate or negative_unate");
  double fast = context.fastest_ramp();
  double input_ramp = context.ramp(input_slew);
  double nominal = cell.nominal_delay_ps;

  double settle = 2 * nominal + 10 * load_ff;
  double period = 4 * std::max(100.0, (fast + input_ramp) / 2 + settle);

  // The latch opens once and stays open
  bool idle_high = cell.idle_high();
  double open_at = 20 + fast / 2;
  Stimulus clock;
  clock.start_high = idle_high;
  clock.edges = {{open_at, fast, !idle_high}};

  // D rises, then falls, each edge half a period after the last
  double edge_a = open_at + period / 2;
  double edge_b = open_at + period;
  Stimulus data;
  data.start_high = false;
  data.edges = {{edge_a, input_ramp, true}, {edge_b, input_ramp, false}};

  DelayPoint result;
  bool a_high = arc.timing_sense == "positive_unate";
  result.input_pin = arc.related_pin;
  result.rise_edge_ps = a_high ? edge_a : edge_b;
  result.fall_edge_ps = a_high ? edge_b : edge_a;
  result.rise_input_rising = a_high;
  result.fall_input_rising = !a_high;
  result.input_ramp_ps = input_ramp;

  auto& spec = result.spec;
  spec.setup = &context.setup;
  spec.netlist = &context.netlist;
  spec.title = "pushout-ledger transparent delay run: " + cell.name + " " + arc.related_pin + " to " + arc.pin +
               ", input slew " + number(input_slew) + " ps, load " + number(load_ff) + " fF";
  spec.inputs[cell.storage_clock.pin] = clock;
  spec.inputs[arc.related_pin] = data;
  spec.output = arc.pin;
  spec.load_ff = load_ff;
  spec.stop_ps = edge_b + input_ramp / 2 + settle + 4 * nominal;
  spec.max_step_ps = step_cap_ps(input_ramp);
  spec.saved = {arc.related_pin, arc.pin};

  const auto& thresholds = context.thresholds;
  double vdd = context.setup.vdd;
  std::string low = number(vdd * thresholds.lower_pct / 100, "%.6g");
  std::string high = number(vdd * thresholds.upper_pct / 100, "%.6g");
  spec.kind = "transparent";
  spec.clock_pin = cell.storage_clock.pin;
  spec.data_pin = arc.related_pin;
  spec.fields = {{"input_pin", arc.related_pin},
                 {"output_pin", arc.pin},
                 {"mid", number(vdd * thresholds.delay_pct / 100, "%.6g")},
                 {"a_edge", a_high ? "rise" : "fall"},
                 {"b_edge", a_high ? "fall" : "rise"},
                 {"a_from", a_high ? low : high},
                 {"a_to", a_high ? high : low},
                 {"b_from", a_high ? high : low},
                 {"b_to", a_high ? low : high}};
  return result;
}

}  // namespace

DelayPoint delay_point(const CellContext& context, const ArcConfig& arc, double input_slew, double load_ff,
                       const SideState* side) {
  if (arc.kind != "delay") throw InputError(context.cell.path + ": " + arc.timing_type + " arc is not a delay arc");
  if (arc.timing_type == "combinational") {
    if (side) throw InputError(context.cell.path + ": a combinational arc has no side state");
    return transparent_point(context, arc, input_slew, load_ff);
  }
  if (!side && !arc.sides.empty())
    throw InputError(context.cell.path + ": delay arc " + arc.related_pin + " to " + arc.pin +
                     " is measured in one of its side states");
  return clock_delay_point(context, arc, input_slew, load_ff, side);
}

DelayFigures judge_delay_run(const CellContext& context, const DelayPoint& point, const RunFigures& run) {
  DelayFigures figures;
  if (run.error) {
    figures.reason = run.reason;
    return figures;
  }
  NodeFigures input = run.node(point.input_pin);
  NodeFigures output = run.node(point.spec.output);
  double derate = context.header.number("slew_derate_from_library");

  // An output edge counts only before the next test edge starts, so that a swapped or missing
  // edge is never timed against the wrong input edge
  auto edge = [&](double planned, bool input_rising, bool rising, double& delay, double& transition) {
    double from = planned - point.input_ramp_ps / 2 - 1;
    double other = planned == point.rise_edge_ps ? point.fall_edge_ps : point.rise_edge_ps;
    double until = other > planned ? other - point.input_ramp_ps / 2 : std::numeric_limits<double>::infinity();
    double input_time = first_crossing(input.mid, input_rising, from);
    double output_mid = first_crossing(output.mid, rising, from);
    double output_low = first_crossing(rising ? output.low : output.high, rising, from);
    double output_high = first_crossing(rising ? output.high : output.low, rising, from);
    if (input_time < 0 || output_mid < 0 || output_low < 0 || output_high < 0) return false;
    if (input_time >= until || output_mid >= until || output_high >= until) return false;
    delay = output_mid - input_time;
    transition = (output_high - output_low) / derate;
    return true;
  };
  if (!edge(point.rise_edge_ps, point.rise_input_rising, true, figures.cell_rise, figures.rise_transition)) {
    figures.reason = "rising output edge incomplete";
    return figures;
  }
  if (!edge(point.fall_edge_ps, point.fall_input_rising, false, figures.cell_fall, figures.fall_transition)) {
    figures.reason = "falling output edge incomplete";
    return figures;
  }
  figures.ok = true;
  return figures;
}

std::vector<LedgerRow> measure_delay_arc(const CellContext& context, Runner& runner, const ArcConfig& arc,
                                         const std::string& group, bool progress, const SideState* side) {
  std::vector<LedgerRow> rows;
  size_t total = context.delay_index_1.size() * context.delay_index_2.size();
  size_t done = 0;
  for (double slew : context.delay_index_1) {
    for (double load : context.delay_index_2) {
      int runs_before = runner.runs();
      int hits_before = runner.cache_hits();
      auto point = delay_point(context, arc, slew, load, side);
      auto figures = judge_delay_run(context, point, runner.run(point.spec));
      std::string status = figures.ok ? "ok" : "error: " + figures.reason;
      const std::pair<const char*, double> tables[] = {{"cell_rise", figures.cell_rise},
                                                       {"cell_fall", figures.cell_fall},
                                                       {"rise_transition", figures.rise_transition},
                                                       {"fall_transition", figures.fall_transition}};
      for (const auto& [table, value] : tables) {
        LedgerRow row;
        row.group = group;
        row.pin = arc.pin;
        row.related_pin = arc.related_pin;
        row.timing_type = arc.timing_type;
        row.table = table;
        row.when = side ? side->when : "";
        row.index_1 = slew;
        row.index_2 = load;
        row.has_value = figures.ok;
        row.value = figures.ok ? value : 0;
        row.runs = runner.runs() - runs_before;
        row.cache_hits = runner.cache_hits() - hits_before;
        row.status = status;
        rows.push_back(row);
      }
      ++done;
      if (progress) {
        std::fprintf(stderr, "[%zu/%zu] %s%s slew %g ps load %g fF: %s\n", done, total, group.c_str(),
                     side ? (" when " + side->when).c_str() : "", slew,
                     load, figures.ok ? ("rise " + number(figures.cell_rise, "%.3f") + " ps fall " +
                                         number(figures.cell_fall, "%.3f") + " ps").c_str()
                                      : status.c_str());
      }
    }
  }
  return rows;
}

namespace {

// The clock and the data pin that a capacitance run drives, and the inputs it holds
struct CapacitancePins {
  std::string clock_pin, data_pin;
  std::vector<std::string> others;
};

CapacitancePins capacitance_pins(const CellContext& context, const std::string& pin) {
  const auto& cell = context.cell;
  CapacitancePins pins;
  for (const auto& arc : cell.arcs) {
    if (arc.kind == "constraint") {
      pins.clock_pin = arc.related_pin;
      pins.data_pin = arc.pin;
    }
  }
  if (pins.clock_pin.empty()) throw InputError(cell.path + ": no constraint arc names the clock and data pins");
  if (!cell.pin(pin).clock && pin != pins.clock_pin) pins.data_pin = pin;
  for (const auto& entry : cell.pins)
    if (entry.direction == "input" && !entry.clock && entry.name != pins.clock_pin && entry.name != pins.data_pin)
      pins.others.push_back(entry.name);
  return pins;
}

}  // namespace

std::vector<std::vector<std::pair<std::string, bool>>> capacitance_states(const CellContext& context,
                                                                          const std::string& pin) {
  CapacitancePins pins = capacitance_pins(context, pin);
  std::vector<std::vector<std::pair<std::string, bool>>> states;
  std::size_t count = pins.others.size();
  for (unsigned mask = 0; mask < (1u << count); ++mask) {
    std::vector<std::pair<std::string, bool>> state;
    for (std::size_t k = 0; k < count; ++k) state.push_back({pins.others[k], ((mask >> k) & 1u) != 0});
    states.push_back(state);
  }
  return states;
}

CapacitancePoint capacitance_point(const CellContext& context, const std::string& pin,
                                   const std::vector<std::pair<std::string, bool>>* given, bool start_high) {
  const auto& cell = context.cell;
  const auto& config = cell.pin(pin);
  double ramp = context.fastest_ramp();
  double settle = 4 * cell.nominal_delay_ps;
  CapacitancePoint result;
  auto& spec = result.spec;
  spec.setup = &context.setup;
  spec.netlist = &context.netlist;

  CapacitancePins pins = capacitance_pins(context, pin);
  const std::string& clock_pin = pins.clock_pin;
  const std::string& data_pin = pins.data_pin;
  bool idle_high = cell.idle_high();

  // Held inputs: as given, or the state with the fewest raised that lets the moving data pin reach
  // the next state (all low where none does)
  std::vector<std::pair<std::string, bool>> held;
  if (given) {
    held = *given;
  } else {
    auto states = capacitance_states(context, pin);
    auto raised = [](const std::vector<std::pair<std::string, bool>>& state) {
      return std::count_if(state.begin(), state.end(), [](const auto& level) { return level.second; });
    };
    std::stable_sort(states.begin(), states.end(),
                     [&](const auto& a, const auto& b) { return raised(a) < raised(b); });
    held = states.front();
    for (const auto& state : states) {
      std::map<std::string, bool> levels(state.begin(), state.end());
      levels[data_pin] = false;
      bool low = cell.next_state_level(levels);
      levels[data_pin] = true;
      if (cell.next_state_level(levels) != low) {
        held = state;
        break;
      }
    }
  }

  // The output must hold: the clock rests where the cell holds its state, D moves while only the
  // master of a flop or the closed input of a latch sees it, and CLK toggles with D equal to the
  // stored value
  double first = 20 + ramp / 2;
  double rise_at = 0;
  double fall_at = 0;
  Stimulus clock;
  Stimulus data;
  clock.start_high = idle_high;
  data.start_high = false;
  if (config.clock) {
    clock.edges = {{first, ramp, !idle_high},
                   {first + settle, ramp, idle_high},
                   {first + 2 * settle, ramp, !idle_high},
                   {first + 3 * settle, ramp, idle_high}};
    rise_at = idle_high ? first + 3 * settle : first + 2 * settle;
    fall_at = idle_high ? first + 2 * settle : first + 3 * settle;
  } else if (start_high) {
    data.start_high = true;
    data.edges = {{first + settle, ramp, false}, {first + 2 * settle, ramp, true}};
    fall_at = first + settle;
    rise_at = first + 2 * settle;
  } else {
    data.edges = {{first + settle, ramp, true}, {first + 2 * settle, ramp, false}};
    rise_at = first + settle;
    fall_at = first + 2 * settle;
  }
  spec.title = "pushout-ledger capacitance run: " + cell.name + " pin " + pin;
  spec.inputs[clock_pin] = clock;
  spec.inputs[data_pin] = data;
  spec.held = held;
  spec.output = cell.output;
  spec.load_ff = context.delay_index_2.front();
  spec.stop_ps = first + 4 * settle;
  spec.max_step_ps = std::min(2.0, ramp / 10);
  spec.saved = {clock_pin, data_pin, cell.output};

  // Windows from just before each edge until the node has settled
  result.rise_window = "rise";
  result.fall_window = "fall";
  spec.charges = {{"rise", pin, rise_at - ramp / 2 - 1, rise_at + settle * 0.8},
                  {"fall", pin, fall_at - ramp / 2 - 1, fall_at + settle * 0.8}};
  spec.kind = "capacitance";
  spec.clock_pin = clock_pin;
  spec.data_pin = data_pin;
  spec.fields = {{"measured_node", source_name(pin).substr(1)},
                 {"rise_from", format_ps(spec.charges[0].from_ps)},
                 {"rise_to", format_ps(spec.charges[0].to_ps)},
                 {"fall_from", format_ps(spec.charges[1].from_ps)},
                 {"fall_to", format_ps(spec.charges[1].to_ps)}};
  return result;
}

std::vector<LedgerRow> measure_pin_capacitances(const CellContext& context, Runner& runner,
                                                const std::string& group) {
  std::vector<LedgerRow> rows;
  for (const auto& pin : context.cell.pins) {
    if (pin.direction != "input") continue;
    int runs_before = runner.runs();
    int hits_before = runner.cache_hits();
    double swing = context.setup.vdd;
    double rise = 0;
    double fall = 0;
    std::string status = "ok";
    for (const auto& state : capacitance_states(context, pin.name)) {
      auto point = capacitance_point(context, pin.name, &state);
      auto run = runner.run(point.spec);
      std::string where;
      for (const auto& [name, high] : state) where += (where.empty() ? " with " : ", ") + name + (high ? "=1" : "=0");

      // ngspice finds no operating point for some states of the scan flop (D, SE high, SI low, CLK
      // low: singular matrix), so such a run starts with its data pin high and falls first
      if (run.error && !pin.clock) {
        auto high_start = capacitance_point(context, pin.name, &state, true);
        auto second = runner.run(high_start.spec);
        if (!second.error) {
          point = high_start;
          run = second;
        }
      }
      if (run.error) {
        status = "error: " + run.reason + where;
        break;
      }

      // Rising input draws charge from the source, falling input returns it
      double state_rise = run.charge(point.rise_window) / swing * 1e15;
      double state_fall = -run.charge(point.fall_window) / swing * 1e15;
      auto output = run.node(context.cell.output);
      double from = std::min(point.spec.charges[0].from_ps, point.spec.charges[1].from_ps);
      bool output_held = first_crossing(output.mid, true, from) < 0 && first_crossing(output.mid, false, from) < 0;
      double vdd = context.setup.vdd;
      bool on_rail = output.final_value <= vdd * context.thresholds.lower_pct / 100 ||
                     output.final_value >= vdd * context.thresholds.upper_pct / 100;
      if (!output_held) status = "error: output switched during the capacitance run" + where;
      else if (!on_rail) status = "error: output ends the capacitance run between the rails" + where;
      else if (state_rise <= 0 || state_fall <= 0) status = "error: charge of the wrong sign" + where;
      if (status != "ok") break;
      rise = std::max(rise, state_rise);
      fall = std::max(fall, state_fall);
    }
    bool ok = status == "ok";
    const std::pair<const char*, double> tables[] = {
        {"capacitance", std::max(rise, fall)}, {"rise_capacitance", rise}, {"fall_capacitance", fall}};
    for (const auto& [table, value] : tables) {
      LedgerRow row;
      row.group = group;
      row.pin = pin.name;
      row.table = table;
      row.has_value = ok;
      row.value = ok ? value : 0;
      row.runs = runner.runs() - runs_before;
      row.cache_hits = runner.cache_hits() - hits_before;
      row.status = status;
      rows.push_back(row);
    }
  }
  return rows;
}

}  // namespace pl
