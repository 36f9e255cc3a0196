#include "check/replay.h"

#include "search/pulse.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "common/error.h"
#include "measure/waveform.h"
#include "search/runner.h"
#include "spice/deck.h"

namespace pl {

bool within_replay_band(double degradation_pct) {
  return std::abs(degradation_pct / 100 - kPushOutLimit) <= kPushOutBand;
}

bool sample_agrees(double ledger_ps, double fresh_ps, double tolerance_ps) {
  return std::abs(fresh_ps - ledger_ps) <= tolerance_ps;
}

bool misses_agree(const std::string& ledger_status, const std::string& fresh_status) {
  auto kind = [](const std::string& status) { return status.substr(0, status.find(':')); };
  if (ledger_status == "ok" || fresh_status == "ok" || ledger_status.empty() || fresh_status.empty()) return false;
  return kind(ledger_status) == kind(fresh_status);
}

bool left_out_entry(bool has_value, const std::string& status) {
  return !has_value && !status.empty() && status != "ok";
}

Measures parse_measures(const std::string& output) {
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

Measures run_batch(const std::string& deck_text, const std::string& folder,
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

std::string replay_delay_measure(ArcClass arc_class) {
  return arc_class == ArcClass::ClosingEdge ? "data_to_out" : "clk_to_out";
}

static std::string text(const char* format, double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, format, value);
  return buffer;
}

DeckJudgement judge_replay_deck(ArcClass arc_class, const Measures& figures, bool output_rising, double vdd,
                                const Thresholds& thresholds, double baseline, bool checking, bool level_capture) {
  auto missing = [&](const std::string& name) {
    return DeckJudgement{Outcome::Error, -1, "the deck printed no " + name};
  };
  auto final_value = figures.find("out_final");
  if (final_value == figures.end()) return missing("out_final");
  double low = vdd * thresholds.lower_pct / 100;
  double high = vdd * thresholds.upper_pct / 100;
  double level = final_value->second;
  if (level_capture) {
    low = kPulseCaptureShare * vdd;
    high = (1 - kPulseCaptureShare) * vdd;
    bool captured = output_rising ? level >= high : level <= low;
    if (!captured) {
      std::string reason = "output ends the window at " + text("%.4g", level) + " V, not within 10% of the new rail";
      return {checking ? Outcome::Error : Outcome::Fail, -1, reason};
    }
  }
  if (level > low && level < high)
    return {Outcome::Error, -1, "output ends the window between the rails at " + text("%.4g", level) + " V"};
  bool ends_right = output_rising ? level >= high : level <= low;

  // Glitch arcs: the largest excursion from the held rail
  if (arc_class == ArcClass::Glitch) {
    auto maximum = figures.find("out_max");
    auto minimum = figures.find("out_min");
    if (maximum == figures.end()) return missing("out_max");
    if (minimum == figures.end()) return missing("out_min");
    DeckJudgement judgement;
    judgement.figure = glitch_peak({minimum->second, maximum->second}, output_rising ? vdd : 0);
    std::string glitch = "glitch " + text("%.2f", judgement.figure * 1000) + " mV";
    if (checking) {
      if (!ends_right || judgement.figure >= kGlitchPassFail * vdd) {
        judgement.reason = "output transition in a checking run of a glitch arc";
      } else if (judgement.figure >= kGlitchChecking * vdd) {
        judgement.reason = glitch + " in a checking run, at or over 5% of the swing";
      } else {
        judgement.outcome = Outcome::Pass;
      }
      return judgement;
    }
    judgement.outcome = Outcome::Fail;
    if (!ends_right) {
      judgement.reason = "output ended on the wrong rail";
    } else if (judgement.figure >= kGlitchPassFail * vdd) {
      judgement.reason = "output left its rail, " + glitch;
    } else if (judgement.figure >= baseline + kGlitchPushOut * vdd) {
      judgement.reason = glitch + " against the baseline's " + text("%.2f", baseline * 1000) + " mV";
    } else {
      judgement.outcome = Outcome::Pass;
      judgement.reason = glitch;
    }
    return judgement;
  }

  // Delay arcs: the expected output edge and its delay
  std::string name = replay_delay_measure(arc_class);
  auto delay = figures.find(name);
  if (delay == figures.end()) {
    if (checking) return {Outcome::Error, -1, "no " + name + " in a deck that must switch"};
    return {Outcome::Fail, -1, "output stayed on its old rail"};
  }
  double delay_ps = delay->second * 1e12;
  if (!ends_right) {
    if (checking) return {Outcome::Error, delay_ps, "output ended on the wrong rail in a deck that must switch"};
    return {Outcome::Fail, delay_ps, "output ended on the wrong rail"};
  }
  if (baseline > 0 && delay_ps / baseline - 1 > kPushOutLimit)
    return {Outcome::Fail, delay_ps, "push-out " + text("%.3f", (delay_ps / baseline - 1) * 100) + "%"};
  return {Outcome::Pass, delay_ps, ""};
}

// Two checking decks that both passed agree: the glitch within 1 mV, or the delay within 0.1%
static bool judgements_flat(ArcClass arc_class, const DeckJudgement& base, const DeckJudgement& flat) {
  if (base.outcome != Outcome::Pass || flat.outcome != Outcome::Pass) return false;
  if (arc_class == ArcClass::Glitch) return std::abs(flat.figure - base.figure) <= kGlitchFlatnessV;
  return baseline_flat(base.figure, flat.figure);
}

bool replay_baseline_flat(ArcClass arc_class, const Measures& baseline, const Measures& flatness,
                          bool output_rising, double vdd, const Thresholds& thresholds) {
  return judgements_flat(arc_class,
                         judge_replay_deck(arc_class, baseline, output_rising, vdd, thresholds, 0, true),
                         judge_replay_deck(arc_class, flatness, output_rising, vdd, thresholds, 0, true));
}

ReplayResult judge_replay(ArcClass arc_class, const ReplayDecks& decks, bool output_rising, double vdd,
                          const Thresholds& thresholds, bool cliff, bool level_capture) {
  ReplayResult result;
  result.arc_class = arc_class;
  bool glitch = arc_class == ArcClass::Glitch;
  if (cliff && glitch) {
    result.reason = "a glitch arc has no cliff entry";
    return result;
  }
  result.cliff = cliff;

  // Checking decks
  auto base = judge_replay_deck(arc_class, decks.baseline, output_rising, vdd, thresholds, 0, true, level_capture);
  auto flat = judge_replay_deck(arc_class, decks.flatness, output_rising, vdd, thresholds, 0, true, level_capture);
  result.baseline = base.figure;
  result.flatness = flat.figure;
  if (base.outcome != Outcome::Pass) {
    result.reason = "baseline: " + base.reason;
    return result;
  }
  if (flat.outcome != Outcome::Pass) {
    result.reason = "flatness deck: " + flat.reason;
    return result;
  }
  if (!judgements_flat(arc_class, base, flat)) {
    result.reason = glitch ? "baseline glitch not flat within 1 mV after " + std::to_string(kMaxPeriodDoublings) +
                                 " period doublings"
                           : "baseline not flat within 0.1% after " + std::to_string(kMaxPeriodDoublings) +
                                 " period doublings";
    return result;
  }

  // Written offset and 0.5 ps nearer; at a cliff, nearer must not capture at all
  auto written = judge_replay_deck(arc_class, decks.written, output_rising, vdd, thresholds,
                                   glitch ? base.figure : 0, false, level_capture);
  auto nearer = judge_replay_deck(arc_class, decks.nearer, output_rising, vdd, thresholds,
                                  cliff ? 0 : base.figure, false, level_capture);
  result.at_written = written.figure;
  result.at_nearer = nearer.figure;
  result.written_outcome = outcome_name(written.outcome);
  result.nearer_outcome = outcome_name(nearer.outcome);
  if (glitch) result.glitch_bound_v = base.figure + kGlitchPushOut * vdd;
  if (written.outcome != Outcome::Pass) {
    result.reason = "the written offset gives " + result.written_outcome + ": " + written.reason;
    return result;
  }
  if (!glitch) {
    result.degradation_pct = (written.figure / base.figure - 1) * 100;
    result.nearer_degradation_pct = nearer.figure > 0 ? (nearer.figure / base.figure - 1) * 100 : NAN;
    // 5.5% itself fails, also where the two delays' rounding puts it a hair under
    if (cliff && !(result.degradation_pct < (kPushOutLimit + kPushOutBand) * 100 - 1e-9)) {
      result.reason = text("degradation %.3f%% at a cliff entry, not under 5.5%%", result.degradation_pct);
      return result;
    }
    if (!cliff && !within_replay_band(result.degradation_pct)) {
      result.reason = text("degradation %.3f%% outside 5 +- 0.5%%", result.degradation_pct);
      return result;
    }
  }
  if (nearer.outcome == Outcome::Error) {
    result.reason = "0.5 ps nearer the edge: " + nearer.reason;
    return result;
  }
  if (nearer.outcome == Outcome::Pass) {
    result.reason = cliff ? "0.5 ps nearer the edge still captures" : "0.5 ps nearer the edge still passes";
    return result;
  }
  result.pass = true;
  return result;
}

double replay_step_cap_ps(const std::string& step_cap, const CellContext& context, const ConstraintPoint& point,
                          int step_divisor) {
  if (step_divisor < 1) throw InputError("replay: step divisor " + std::to_string(step_divisor));
  if (step_cap == kStepCapMeasuredEdges)
    return constraint_step_cap_ps(point.arc_class, context.fastest_ramp(), point.data_ramp_ps, point.clock_ramp_ps) /
           step_divisor;
  if (step_cap == kStepCapFastestRamp) return step_cap_ps(context.fastest_ramp()) / step_divisor;
  throw InputError("replay: unknown step cap '" + step_cap + "'");
}

ReplayResult replay_pushout(const ConstraintSearch& search, double data_slew, double clock_slew,
                            double written_ps, double vdd, const Thresholds& thresholds,
                            const std::string& folder, int step_divisor, bool cliff, const std::string& step_cap) {
  ArcClass arc_class = search.table().arc_class;
  double period = search.initial_period(data_slew, clock_slew);
  auto measure = [&](double offset, const std::string& name) {
    auto point = search.point(data_slew, clock_slew, offset, period, step_divisor);
    point.spec.max_step_ps = replay_step_cap_ps(step_cap, search.context(), point, step_divisor);
    return run_batch(standalone_deck(point.spec), folder, name);
  };
  bool output_rising = search.point(data_slew, clock_slew, written_ps, period).output_rising;

  // The period follows the same flatness rule as the measurement, judged by .meas
  ReplayDecks decks;
  for (int doubling = 0;; ++doubling, period *= 2) {
    decks.baseline = measure(period / 4, "baseline");
    decks.flatness = measure(period / 4 + kFlatnessShiftPs, "flatness");
    if (doubling == kMaxPeriodDoublings ||
        replay_baseline_flat(arc_class, decks.baseline, decks.flatness, output_rising, vdd, thresholds))
      break;
  }
  decks.written = measure(written_ps, "written");
  decks.nearer = measure(written_ps - kConvergenceProbePs, "nearer");

  ReplayResult result = judge_replay(arc_class, decks, output_rising, vdd, thresholds, cliff);
  result.written_ps = written_ps;
  result.period_ps = period;
  result.step_divisor = step_divisor;
  return result;
}

ReplayResult replay_pulse(const PulseSearch& search, double slew, double written_ps, double vdd,
                          const std::string& folder, int step_divisor, bool cliff) {
  const Thresholds& thresholds = search.context().thresholds;
  double period = search.initial_period(slew);
  auto measure = [&](double width, const std::string& name) {
    return run_batch(standalone_deck(search.point(slew, width, period, step_divisor).spec), folder, name);
  };
  bool output_rising = search.point(slew, written_ps, period).output_rising;
  ReplayDecks decks;
  for (int doubling = 0;; ++doubling, period *= 2) {
    decks.baseline = measure(period / 2, "baseline");
    decks.flatness = measure(period / 2 + kFlatnessShiftPs, "flatness");
    if (doubling == kMaxPeriodDoublings ||
        judgements_flat(ArcClass::Edge,
                        judge_replay_deck(ArcClass::Edge, decks.baseline, output_rising, vdd, thresholds, 0, true, true),
                        judge_replay_deck(ArcClass::Edge, decks.flatness, output_rising, vdd, thresholds, 0, true, true)))
      break;
  }
  decks.written = measure(written_ps, "written");
  decks.nearer = measure(written_ps - kConvergenceProbePs, "nearer");
  ReplayResult result = judge_replay(ArcClass::Edge, decks, output_rising, vdd, thresholds, cliff, true);
  result.written_ps = written_ps;
  result.period_ps = period;
  result.step_divisor = step_divisor;
  return result;
}

std::string replay_line(const std::string& name, const ReplayResult& result) {
  std::string line = std::string(result.pass ? "PASS " : "FAIL ") + name + " (" + arc_class_name(result.arc_class) +
                     (result.cliff ? ", cliff" : "") + ") written " + text("%.4f", result.written_ps) +
                     " ps, period " + text("%.2f", result.period_ps) + " ps, " +
                     (result.step_divisor > 1 ? "step / " + std::to_string(result.step_divisor) + ", " : "");
  if (result.arc_class == ArcClass::Glitch) {
    auto millivolts = [](double volts) { return volts < 0 ? std::string("none") : text("%.2f", volts * 1000) + " mV"; };
    line += "baseline glitch " + millivolts(result.baseline) + " (flatness " + millivolts(result.flatness) +
            "), written glitch " + millivolts(result.at_written) + " against " +
            millivolts(result.glitch_bound_v > 0 ? result.glitch_bound_v : -1) + ", 0.5 ps nearer " +
            (result.nearer_outcome.empty() ? "not judged" : result.nearer_outcome) + " (glitch " +
            millivolts(result.at_nearer) + ")";
  } else {
    std::string measure = replay_delay_measure(result.arc_class);
    line += measure + " baseline " + text("%.3f", result.baseline) + " ps, written " +
            text("%.3f", result.at_written) + " ps, degradation " + text("%.3f", result.degradation_pct) +
            "%, 0.5 ps nearer " + (result.nearer_outcome.empty() ? "not judged" : result.nearer_outcome);
  }
  if (!result.reason.empty()) line += " (" + result.reason + ")";
  return line;
}

}  // namespace pl
