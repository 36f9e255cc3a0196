#include "search/delay.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>

#include "common/error.h"

namespace pl {

static std::string number(double value, const char* format = "%.4g") {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

DelayPoint delay_point(const CellContext& context, const ArcConfig& arc, double clock_slew, double load_ff) {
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
  if (data_pin.empty()) throw InputError(cell.path + ": delay arc has no constrained data pin to drive");
  Stimulus data;
  data.start_high = false;
  data.edges = {{edge_a - period / 4, fast, true}, {edge_b - period / 4, fast, false}};

  DelayPoint result;
  bool a_high = cell.output_inverted ? false : true;
  result.rise_edge_ps = a_high ? edge_a : edge_b;
  result.fall_edge_ps = a_high ? edge_b : edge_a;
  result.clock_ramp_ps = clock_ramp;

  auto& spec = result.spec;
  spec.setup = &context.setup;
  spec.netlist = &context.netlist;
  spec.title = "pushout-ledger delay run: " + cell.name + " " + arc.related_pin + " to " + arc.pin +
               ", clock slew " + number(clock_slew) + " ps, load " + number(load_ff) + " fF";
  spec.inputs[arc.related_pin] = clock;
  spec.inputs[data_pin] = data;
  spec.output = arc.pin;
  spec.load_ff = load_ff;
  spec.stop_ps = edge_b + clock_ramp / 2 + settle + 4 * nominal;
  spec.max_step_ps = std::min(2.0, std::min(fast, clock_ramp) / 10);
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

DelayFigures judge_delay_run(const CellContext& context, const DelayPoint& point, const RunFigures& run) {
  DelayFigures figures;
  if (run.error) {
    figures.reason = run.reason;
    return figures;
  }
  const auto& clock_pin = point.spec.saved.front();
  bool clock_rising = !point.spec.inputs.at(clock_pin).start_high;
  NodeFigures clock = run.node(clock_pin);
  NodeFigures output = run.node(point.spec.output);
  double derate = context.header.number("slew_derate_from_library");

  auto edge = [&](double planned, bool rising, double& delay, double& transition) {
    double from = planned - point.clock_ramp_ps / 2 - 1;
    double clock_time = first_crossing(clock.mid, clock_rising, from);
    double output_mid = first_crossing(output.mid, rising, from);
    double output_low = first_crossing(rising ? output.low : output.high, rising, from);
    double output_high = first_crossing(rising ? output.high : output.low, rising, from);
    if (clock_time < 0 || output_mid < 0 || output_low < 0 || output_high < 0) return false;
    delay = output_mid - clock_time;
    transition = (output_high - output_low) / derate;
    return true;
  };
  if (!edge(point.rise_edge_ps, true, figures.cell_rise, figures.rise_transition)) {
    figures.reason = "rising output edge incomplete";
    return figures;
  }
  if (!edge(point.fall_edge_ps, false, figures.cell_fall, figures.fall_transition)) {
    figures.reason = "falling output edge incomplete";
    return figures;
  }
  figures.ok = true;
  return figures;
}

std::vector<LedgerRow> measure_delay_arc(const CellContext& context, Runner& runner, const ArcConfig& arc,
                                         const std::string& group, bool progress) {
  std::vector<LedgerRow> rows;
  size_t total = context.delay_index_1.size() * context.delay_index_2.size();
  size_t done = 0;
  for (double slew : context.delay_index_1) {
    for (double load : context.delay_index_2) {
      int runs_before = runner.runs();
      int hits_before = runner.cache_hits();
      auto point = delay_point(context, arc, slew, load);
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
        std::fprintf(stderr, "[%zu/%zu] %s slew %g ps load %g fF: %s\n", done, total, group.c_str(), slew,
                     load, figures.ok ? ("rise " + number(figures.cell_rise, "%.3f") + " ps fall " +
                                         number(figures.cell_fall, "%.3f") + " ps").c_str()
                                      : status.c_str());
      }
    }
  }
  return rows;
}

CapacitancePoint capacitance_point(const CellContext& context, const std::string& pin) {
  const auto& cell = context.cell;
  const auto& config = cell.pin(pin);
  double ramp = context.fastest_ramp();
  double settle = 4 * cell.nominal_delay_ps;
  CapacitancePoint result;
  auto& spec = result.spec;
  spec.setup = &context.setup;
  spec.netlist = &context.netlist;

  std::string clock_pin;
  std::string data_pin;
  for (const auto& arc : cell.arcs) {
    if (arc.kind == "constraint") {
      clock_pin = arc.related_pin;
      data_pin = arc.pin;
    }
  }
  if (clock_pin.empty()) throw InputError(cell.path + ": no constraint arc names the clock and data pins");
  bool active_rising = !cell.storage_clock.falling;

  // The output must hold: D moves while the master only follows it, and CLK toggles with
  // D equal to the stored value
  double first = 20 + ramp / 2;
  double rise_at = 0;
  double fall_at = 0;
  Stimulus clock;
  Stimulus data;
  clock.start_high = !active_rising;
  data.start_high = false;
  if (config.clock) {
    clock.edges = {{first, ramp, active_rising},
                   {first + settle, ramp, !active_rising},
                   {first + 2 * settle, ramp, active_rising},
                   {first + 3 * settle, ramp, !active_rising}};
    rise_at = active_rising ? first + 2 * settle : first + 3 * settle;
    fall_at = active_rising ? first + 3 * settle : first + 2 * settle;
  } else {
    data.edges = {{first + settle, ramp, true}, {first + 2 * settle, ramp, false}};
    rise_at = first + settle;
    fall_at = first + 2 * settle;
  }
  spec.title = "pushout-ledger capacitance run: " + cell.name + " pin " + pin;
  spec.inputs[clock_pin] = clock;
  spec.inputs[data_pin] = data;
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
    auto point = capacitance_point(context, pin.name);
    auto run = runner.run(point.spec);
    double swing = context.setup.vdd;
    double rise = 0;
    double fall = 0;
    std::string status = "ok";
    bool output_held = false;
    if (run.error) {
      status = "error: " + run.reason;
    } else {
      // Rising input draws charge from the source, falling input returns it
      rise = run.charge(point.rise_window) / swing * 1e15;
      fall = -run.charge(point.fall_window) / swing * 1e15;
      auto output = run.node(context.cell.output);
      double from = std::min(point.spec.charges[0].from_ps, point.spec.charges[1].from_ps);
      output_held = first_crossing(output.mid, true, from) < 0 && first_crossing(output.mid, false, from) < 0;
      if (!output_held) status = "error: output switched during the capacitance run";
      else if (rise <= 0 || fall <= 0) status = "error: charge of the wrong sign";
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
