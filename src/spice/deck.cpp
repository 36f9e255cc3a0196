#include "spice/deck.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <stdexcept>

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
  double level = stimulus.start_high ? vdd : 0;
  std::string text = "0 " + format_number(level);
  double last = 0;
  for (const auto& edge : stimulus.edges) {
    double start = edge.t50 - edge.ramp / 2;
    double end = edge.t50 + edge.ramp / 2;
    if (start <= last) throw std::logic_error("stimulus edges overlap or start before 0 ps");
    double target = edge.rising ? vdd : 0;
    text += " " + format_ps(start) + " " + format_number(level);
    text += " " + format_ps(end) + " " + format_number(target);
    level = target;
    last = end;
  }
  return text;
}

std::vector<std::string> circuit_lines(const DeckSpec& spec) {
  const auto& setup = *spec.setup;
  std::vector<std::string> lines;
  lines.push_back("* " + spec.title);
  lines.push_back(".option klu method=gear reltol=1e-3");
  lines.push_back(".temp " + format_number(setup.temperature));
  lines.push_back(".include " + setup.model_path);

  std::string text = spec.netlist->text;
  size_t begin = 0;
  while (begin < text.size()) {
    size_t end = text.find('\n', begin);
    if (end == std::string::npos) end = text.size();
    lines.push_back(text.substr(begin, end - begin));
    begin = end + 1;
  }

  // Supplies
  lines.push_back("vvdd vdd 0 " + format_number(setup.vdd));
  lines.push_back("vvss vss 0 0");

  // Stimulus
  for (const auto& [pin, stimulus] : spec.inputs) {
    lines.push_back(source_name(pin) + " " + lower(pin) + " 0 pwl(" +
                    pwl_values(stimulus, setup.vdd) + ")");
  }

  std::string instance = "xdut";
  for (const auto& port : spec.netlist->ports) instance += " " + lower(port);
  lines.push_back(instance + " " + spec.netlist->cell);
  lines.push_back("cload " + lower(spec.output) + " 0 " + format_number(spec.load_ff) + "f");
  return lines;
}

std::string tran_line(const DeckSpec& spec) {
  return "tran " + format_ps(spec.max_step_ps / 10) + " " + format_ps(spec.stop_ps) + " 0 " +
         format_ps(spec.max_step_ps);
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

std::string standalone_deck(const DeckSpec& spec) {
  std::string deck;
  for (const auto& line : circuit_lines(spec)) deck += line + "\n";
  deck += "." + tran_line(spec) + "\n";
  for (const auto& line : spec.measures) deck += line + "\n";
  deck += ".control\n";
  deck += "pre_osdi " + spec.setup->osdi_path + "\n";
  deck += "set num_threads=1\n";
  deck += ".endc\n";
  deck += ".end\n";
  return deck;
}

}  // namespace pl
