#include "measure/waveform.h"

#include <algorithm>
#include <stdexcept>

namespace pl {

std::vector<Crossing> crossings(const std::vector<double>& time_s, const std::vector<double>& values,
                                double level) {
  if (time_s.size() != values.size() || time_s.size() < 2) {
    throw std::invalid_argument("waveform needs matching time and value vectors of 2 or more points");
  }
  std::vector<Crossing> found;
  for (size_t i = 1; i < values.size(); ++i) {
    double before = values[i - 1] - level;
    double after = values[i] - level;

    // A sample exactly on the level counts once, on the side it leaves to
    if ((before < 0 && after >= 0) || (before > 0 && after <= 0)) {
      double fraction = before / (before - after);
      double time = time_s[i - 1] + fraction * (time_s[i] - time_s[i - 1]);
      found.push_back({time * 1e12, after > before});
    }
  }
  return found;
}

double integral(const std::vector<double>& time_s, const std::vector<double>& values,
                double from_ps, double to_ps) {
  if (time_s.size() != values.size() || time_s.size() < 2) {
    throw std::invalid_argument("waveform needs matching time and value vectors of 2 or more points");
  }
  double from = from_ps * 1e-12;
  double to = to_ps * 1e-12;
  if (from < time_s.front() || to > time_s.back() || to <= from) {
    throw std::invalid_argument("integration window lies outside the run");
  }
  auto value_at = [&](size_t i, double t) {
    double fraction = (t - time_s[i - 1]) / (time_s[i] - time_s[i - 1]);
    return values[i - 1] + fraction * (values[i] - values[i - 1]);
  };

  double sum = 0;
  for (size_t i = 1; i < time_s.size(); ++i) {
    double start = std::max(time_s[i - 1], from);
    double end = std::min(time_s[i], to);
    if (end <= start) continue;
    sum += 0.5 * (value_at(i, start) + value_at(i, end)) * (end - start);
  }
  return sum;
}

Extremes window_extremes(const std::vector<double>& time_s, const std::vector<double>& values, double from_ps,
                         double to_ps) {
  if (time_s.size() != values.size() || time_s.size() < 2) {
    throw std::invalid_argument("waveform needs matching time and value vectors of 2 or more points");
  }
  double from = from_ps * 1e-12;
  double to = to_ps * 1e-12;
  if (from < time_s.front() || to > time_s.back() || to <= from) {
    throw std::invalid_argument("extremes window lies outside the run");
  }
  auto value_at = [&](double t) {
    size_t i = 1;
    while (i + 1 < time_s.size() && time_s[i] < t) ++i;
    double fraction = (t - time_s[i - 1]) / (time_s[i] - time_s[i - 1]);
    return values[i - 1] + fraction * (values[i] - values[i - 1]);
  };

  Extremes extremes;
  extremes.minimum = extremes.maximum = value_at(from);
  double last = value_at(to);
  extremes.minimum = std::min(extremes.minimum, last);
  extremes.maximum = std::max(extremes.maximum, last);
  for (size_t i = 0; i < time_s.size(); ++i) {
    if (time_s[i] <= from || time_s[i] >= to) continue;
    extremes.minimum = std::min(extremes.minimum, values[i]);
    extremes.maximum = std::max(extremes.maximum, values[i]);
  }
  return extremes;
}

double glitch_peak(const Extremes& extremes, double rail) {
  return std::max({extremes.maximum - rail, rail - extremes.minimum, 0.0});
}

NodeFigures node_figures(const std::vector<double>& time_s, const std::vector<double>& values,
                         double vdd, const Thresholds& thresholds) {
  NodeFigures figures;
  figures.low = crossings(time_s, values, vdd * thresholds.lower_pct / 100);
  figures.mid = crossings(time_s, values, vdd * thresholds.delay_pct / 100);
  figures.high = crossings(time_s, values, vdd * thresholds.upper_pct / 100);
  figures.final_value = values.back();
  figures.minimum = values.front();
  figures.maximum = values.front();
  for (double value : values) {
    figures.minimum = std::min(figures.minimum, value);
    figures.maximum = std::max(figures.maximum, value);
  }
  return figures;
}

static nlohmann::json crossings_json(const std::vector<Crossing>& list) {
  auto json = nlohmann::json::array();
  for (const auto& crossing : list) json.push_back({crossing.time_ps, crossing.rising ? 1 : 0});
  return json;
}

static std::vector<Crossing> crossings_from_json(const nlohmann::json& json) {
  std::vector<Crossing> list;
  for (const auto& item : json) list.push_back({item.at(0).get<double>(), item.at(1).get<int>() == 1});
  return list;
}

nlohmann::json to_json(const NodeFigures& figures) {
  return {{"low", crossings_json(figures.low)},
          {"mid", crossings_json(figures.mid)},
          {"high", crossings_json(figures.high)},
          {"final", figures.final_value},
          {"min", figures.minimum},
          {"max", figures.maximum}};
}

NodeFigures node_figures_from_json(const nlohmann::json& json) {
  NodeFigures figures;
  figures.low = crossings_from_json(json.at("low"));
  figures.mid = crossings_from_json(json.at("mid"));
  figures.high = crossings_from_json(json.at("high"));
  figures.final_value = json.at("final").get<double>();
  figures.minimum = json.at("min").get<double>();
  figures.maximum = json.at("max").get<double>();
  return figures;
}

double last_crossing(const std::vector<Crossing>& list, bool rising, double from_ps) {
  double found = -1;
  for (const auto& crossing : list) {
    if (crossing.rising == rising && crossing.time_ps >= from_ps) found = crossing.time_ps;
  }
  return found;
}

double first_crossing(const std::vector<Crossing>& list, bool rising, double from_ps) {
  for (const auto& crossing : list) {
    if (crossing.rising == rising && crossing.time_ps >= from_ps) return crossing.time_ps;
  }
  return -1;
}

}  // namespace pl
