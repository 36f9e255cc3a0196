#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "search/constraint.h"

namespace pl {

// One run of a curve judged under pass-fail: Pass when the output captured, with the delay of
// the expected output edge when there is one
struct CurveRun {
  Outcome outcome = Outcome::Error;
  std::optional<double> delay_ps;
  std::string reason;
};

struct CurvePoint {
  double offset_ps = 0;
  std::optional<double> delay_ps;
  std::optional<double> degradation_pct;  // delay / baseline - 1
  bool captured = false;
};

struct Curve {
  std::string cell;
  std::string group;
  double data_slew = 0;
  double clock_slew = 0;
  double step_ps = 0;
  double baseline_ps = 0;
  double period_ps = 0;
  std::vector<CurvePoint> points;
};

struct CurveSweep {
  bool ok = false;
  std::string status;  // ok, or error: ...
  Curve curve;
  int runs = 0;
  int cache_hits = 0;
};

// Visits origin - n x step for n = 0, 1, 2, ... down to far_ps and stops after the first
// offset that does not capture, which is kept as the last point. The sweep goes on through
// push-out failures, so a hump over 5% is seen whole. on_point sees each point as it is judged.
CurveSweep curve_sweep(double origin_ps, double step_ps, double far_ps, double baseline_ps,
                       const std::function<CurveRun(double offset_ps, bool first)>& judge,
                       const std::function<void(const CurvePoint&)>& on_point = {});

// The curve of one entry of a delay arc, from a quarter period of its flat baseline to the
// cliff. A glitch arc has no delay to degrade and is refused.
CurveSweep measure_curve(ConstraintSearch& search, double data_slew, double clock_slew, double step_ps,
                         const std::function<void(const CurvePoint&)>& on_point = {});

// Curve files
std::string curve_header();
void write_curve(const std::string& path, const Curve& curve);
Curve read_curve(const std::string& path);

}  // namespace pl
