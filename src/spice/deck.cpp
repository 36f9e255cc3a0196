#include "spice/deck.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <stdexcept>

#include "common/error.h"
#include "spice/deck_template.h"

namespace pl {

std::string format_ps(double ps) {
  char text[64];
  std::snprintf(text, sizeof text, "%.4fp", ps);
  return text;
}

static std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

static std::string format_number(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

std::string source_name(const std::string& pin) { return "v" + lower(pin); }

std::string pwl_values(const Stimulus& stimulus, double vdd) {
  // Corners in time order. An edge that starts before the one before it has ended (a pulse narrower
  // than its ramps) meets it where the two ramps cross, so the pulse peaks short of the rail.
  std::vector<std::pair<double, double>> corners = {{0, stimulus.start_high ? vdd : 0}};
  double level = corners.front().second;
  double last = 0;
  const Edge* previous = nullptr;
  for (const auto& edge : stimulus.edges) {
    double start = edge.t50 - edge.ramp / 2;
    double end = edge.t50 + edge.ramp / 2;
    double target = edge.rising ? vdd : 0;
    if (start > last) {
      corners.push_back({start, level});
    } else {
      if (!previous || previous->rising == edge.rising || !(edge.ramp > 0) || !(previous->ramp > 0))
        throw std::logic_error("stimulus edges overlap or start before 0 ps");
      // Previous ramp from (from, 0 or vdd) toward the other rail, this one back from the other rail
      double from = previous->t50 - previous->ramp / 2;
      double slope_before = (previous->rising ? vdd : -vdd) / previous->ramp;
      double slope_after = (edge.rising ? vdd : -vdd) / edge.ramp;
      double start_before = previous->rising ? 0 : vdd;
      double start_after = previous->rising ? vdd : 0;
      // start_before + slope_before (t - from) = start_after + slope_after (t - start)
      double meet = (start_after - start_before + slope_before * from - slope_after * start) /
                    (slope_before - slope_after);
      if (!(meet > from) || !(meet < end) || (corners.size() > 1 && !(meet > corners[corners.size() - 2].first)))
        throw std::logic_error("stimulus edges meet outside their ramps");
      corners.back() = {meet, start_before + slope_before * (meet - from)};
    }
    corners.push_back({end, target});
    level = target;
    last = end;
    previous = &edge;
  }
  std::string text;
  for (const auto& [time, value] : corners)
    text += (text.empty() ? "" : " ") + (time == 0 ? std::string("0") : format_ps(time)) + " " + format_number(value);
  return text;
}

std::string held_source_lines(const DeckSpec& spec) {
  if (spec.held.empty()) return "";
  std::string text;
  for (const auto& [pin, high] : spec.held) {
    if (pin == spec.clock_pin || pin == spec.data_pin || spec.inputs.count(pin))
      throw std::logic_error(spec.kind + " deck holds pin '" + pin + "', which it also drives");
    text += (text.empty() ? "" : "\n") + source_name(pin) + " " + lower(pin) + " 0 " +
            format_number(high ? spec.setup->vdd : 0);
  }
  return text;
}

static std::map<std::string, std::string> deck_values(const DeckSpec& spec) {
  const auto& setup = *spec.setup;
  auto input = [&](const std::string& pin, const char* role) -> const Stimulus& {
    auto found = spec.inputs.find(pin);
    if (pin.empty() || found == spec.inputs.end())
      throw std::logic_error(spec.kind + " deck has no stimulus for its " + role + " pin '" + pin + "'");
    return found->second;
  };
  if (spec.inputs.size() != 2) throw std::logic_error(spec.kind + " deck drives two inputs, not " +
                                                      std::to_string(spec.inputs.size()));

  std::string netlist = spec.netlist->text;
  if (!netlist.empty() && netlist.back() == '\n') netlist.pop_back();
  std::string ports;
  for (const auto& port : spec.netlist->ports) ports += (ports.empty() ? "" : " ") + lower(port);

  std::map<std::string, std::string> values = spec.fields;
  values["title"] = spec.title;
  values["temperature"] = format_number(setup.temperature);
  values["models"] = setup.model_path;
  values["netlist"] = netlist;
  values["vdd"] = format_number(setup.vdd);
  values["clock_node"] = lower(spec.clock_pin);
  values["clock_pwl"] = pwl_values(input(spec.clock_pin, "clock"), setup.vdd);
  values["data_node"] = lower(spec.data_pin);
  values["data_pwl"] = pwl_values(input(spec.data_pin, "data"), setup.vdd);
  values["ports"] = ports;
  values["cell"] = spec.netlist->cell;
  values["output_node"] = lower(spec.output);
  values["load_ff"] = format_number(spec.load_ff);
  values["step"] = format_ps(spec.max_step_ps / 10);
  values["stop"] = format_ps(spec.stop_ps);
  values["max_step"] = format_ps(spec.max_step_ps);
  values["osdi"] = setup.osdi_path;
  values["held_sources"] = held_source_lines(spec);
  return values;
}

std::string standalone_deck(const DeckSpec& spec) {
  const DeckTemplate& deck = deck_template(spec.kind);
  auto values = deck_values(spec);
  const auto& fields = deck_fields(spec.kind);
  for (const auto& [name, value] : values)
    if (!fields.count(name)) throw std::logic_error(deck.name + " has no field {" + name + "}");
  return fill_deck_template(deck, values);
}

std::vector<std::string> circuit_lines(const DeckSpec& spec) {
  std::string deck = standalone_deck(spec);
  std::vector<std::string> lines;
  std::size_t begin = 0;
  while (begin < deck.size()) {
    std::size_t end = deck.find('\n', begin);
    if (end == std::string::npos) end = deck.size();
    std::string line = deck.substr(begin, end - begin);
    if (line.rfind(".tran ", 0) == 0) break;
    lines.push_back(line);
    begin = end + 1;
  }

  // The session alters sources and load by name, so the template must name them so
  for (const auto& [pin, stimulus] : spec.inputs) {
    std::string source = source_name(pin) + " ";
    if (std::none_of(lines.begin(), lines.end(), [&](const std::string& line) { return line.rfind(source, 0) == 0; }))
      throw InputError(deck_template(spec.kind).name + ": no source " + source_name(pin) + " for pin " + pin);
  }
  if (std::none_of(lines.begin(), lines.end(), [](const std::string& line) { return line.rfind("cload ", 0) == 0; }))
    throw InputError(deck_template(spec.kind).name + ": no load capacitor cload");
  return lines;
}

std::string tran_line(const DeckSpec& spec) {
  std::string deck = standalone_deck(spec);
  std::size_t at = deck.find("\n.tran ");
  if (at == std::string::npos) throw InputError(deck_template(spec.kind).name + ": no .tran line");
  std::size_t end = deck.find('\n', at + 1);
  return deck.substr(at + 2, end - at - 2);
}

std::vector<std::string> alter_lines(const DeckSpec& spec) {
  std::vector<std::string> lines;
  for (const auto& [pin, stimulus] : spec.inputs) {
    lines.push_back("alter @" + source_name(pin) + "[pwl] = [ " +
                    pwl_values(stimulus, spec.setup->vdd) + " ]");
  }
  lines.push_back("alter cload = " + format_number(spec.load_ff * 1e-15));
  return lines;
}

}  // namespace pl
