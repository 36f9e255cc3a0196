#include "check/replay.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "search/runner.h"

namespace pl {

bool within_replay_band(double degradation_pct) {
  return std::abs(degradation_pct / 100 - kPushOutLimit) <= kPushOutBand;
}

bool sample_agrees(double ledger_ps, double fresh_ps, double tolerance_ps) {
  return std::abs(fresh_ps - ledger_ps) <= tolerance_ps;
}

std::map<std::string, double> parse_measures(const std::string& output) {
  std::map<std::string, double> figures;
  static const std::regex line(R"(^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)(\s.*)?$)");
  std::istringstream stream(output);
  std::string text;
  while (std::getline(stream, text)) {
    std::smatch match;
    if (!std::regex_match(text, match, line)) continue;

    // "failed" and a first word that is not one whole number are left out; integ and trig-targ
    // measures print their window after the value
    std::string value = match[2];
    char* end = nullptr;
    double number = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end != '\0' || !std::isfinite(number)) continue;
    figures[match[1]] = number;
  }
  return figures;
}

std::map<std::string, double> run_batch(const std::string& deck_text, const std::string& folder,
                                        const std::string& name) {
  std::filesystem::create_directories(folder);
  std::string deck = folder + "/" + name + ".sp";
  std::string log = folder + "/" + name + ".out";
  {
    std::ofstream file(deck);
    file << deck_text;
    if (!file) throw std::runtime_error("cannot write " + deck);
  }
  std::string command = "cd '" + folder + "' && ngspice -b '" + name + ".sp' > '" + name + ".out' 2>&1";
  int status = std::system(command.c_str());
  if (status != 0) throw std::runtime_error("batch ngspice failed on " + deck + " (see " + log + ")");
  std::ifstream file(log);
  std::stringstream text;
  text << file.rdbuf();
  return parse_measures(text.str());
}

ReplayResult replay_pushout(const ConstraintSearch& search, double data_slew, double clock_slew,
                            double written_ps, double vdd, const Thresholds& thresholds,
                            const std::string& folder) {
  ReplayResult result;
  result.written_ps = written_ps;
  double period = search.initial_period(data_slew, clock_slew);
  auto measure = [&](double offset, const std::string& name) {
    auto point = search.point(data_slew, clock_slew, offset, period);
    return run_batch(standalone_deck(point.spec), folder, name);
  };

  // The period follows the same flatness rule as the measurement, judged by .meas
  std::map<std::string, double> base;
  for (int doubling = 0;; ++doubling, period *= 2) {
    base = measure(period / 4, "baseline");
    auto flat = measure(period / 4 + kFlatnessShiftPs, "flatness");
    if (!base.count("clk_to_out") || !flat.count("clk_to_out")) break;
    double change = std::abs(flat["clk_to_out"] / base["clk_to_out"] - 1);
    if (change <= kFlatnessTolerance || doubling == kMaxPeriodDoublings) break;
  }
  auto written = measure(written_ps, "written");
  auto nearer = measure(written_ps - 0.5, "nearer");

  if (!base.count("clk_to_out")) {
    result.reason = "baseline deck printed no clk_to_out";
    return result;
  }
  result.baseline_ps = base["clk_to_out"] * 1e12;

  // Output rail at the end of the window, from the deck's own figure
  bool output_rising = search.point(data_slew, clock_slew, written_ps, period).output_rising;
  auto on_right_rail = [&](std::map<std::string, double>& figures) {
    if (!figures.count("out_final")) return false;
    double level = figures["out_final"];
    return output_rising ? level >= vdd * thresholds.upper_pct / 100 : level <= vdd * thresholds.lower_pct / 100;
  };

  if (!written.count("clk_to_out") || !on_right_rail(written)) {
    result.reason = "the written offset does not switch the output to the right rail";
    return result;
  }
  result.delay_ps = written["clk_to_out"] * 1e12;
  result.degradation_pct = (result.delay_ps / result.baseline_ps - 1) * 100;

  if (!nearer.count("clk_to_out") || !on_right_rail(nearer)) {
    result.nearer_outcome = "fail";
    result.nearer_degradation_pct = NAN;
  } else {
    result.nearer_degradation_pct = (nearer["clk_to_out"] * 1e12 / result.baseline_ps - 1) * 100;
    result.nearer_outcome = result.nearer_degradation_pct > kPushOutLimit * 100 ? "fail" : "pass";
  }

  bool in_band = within_replay_band(result.degradation_pct);
  if (!in_band) {
    char text[128];
    std::snprintf(text, sizeof text, "degradation %.3f%% outside 5 +- 0.5%%", result.degradation_pct);
    result.reason = text;
  } else if (result.nearer_outcome != "fail") {
    result.reason = "0.5 ps nearer the edge still passes";
  }
  result.pass = in_band && result.nearer_outcome == "fail";
  return result;
}

}  // namespace pl
