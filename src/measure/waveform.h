#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace pl {

struct Crossing {
  double time_ps = 0;
  bool rising = true;
};

// Every crossing of a level, by linear interpolation between samples
std::vector<Crossing> crossings(const std::vector<double>& time_s, const std::vector<double>& values,
                                double level);

// Trapezoidal integral of values over [from_ps, to_ps], in value x seconds
double integral(const std::vector<double>& time_s, const std::vector<double>& values,
                double from_ps, double to_ps);

// Raw figures of one node: crossings at 10, 50 and 90% of the swing, extremes, last value
struct NodeFigures {
  std::vector<Crossing> low;   // slew lower threshold
  std::vector<Crossing> mid;   // delay threshold
  std::vector<Crossing> high;  // slew upper threshold
  double final_value = 0;
  double minimum = 0;
  double maximum = 0;
};

struct Thresholds {
  double lower_pct = 10;
  double delay_pct = 50;
  double upper_pct = 90;
};

NodeFigures node_figures(const std::vector<double>& time_s, const std::vector<double>& values,
                         double vdd, const Thresholds& thresholds);

nlohmann::json to_json(const NodeFigures& figures);
NodeFigures node_figures_from_json(const nlohmann::json& json);

// Least and greatest value over [from_ps, to_ps], the window's ends interpolated
struct Extremes {
  double minimum = 0;
  double maximum = 0;
};
Extremes window_extremes(const std::vector<double>& time_s, const std::vector<double>& values, double from_ps,
                         double to_ps);

// Largest excursion from a rail, toward either side
double glitch_peak(const Extremes& extremes, double rail);

// The last crossing in the given direction at or after from_ps; negative when there is none
double last_crossing(const std::vector<Crossing>& crossings, bool rising, double from_ps);
double first_crossing(const std::vector<Crossing>& crossings, bool rising, double from_ps);

}  // namespace pl
