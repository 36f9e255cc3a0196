#include "check/kit_implied.h"

#include <algorithm>
#include <cstdio>

#include "common/csv.h"

namespace pl {

KitImplied kit_implied_entry(ConstraintSearch& search, double data_slew, double clock_slew, double kit_ps) {
  KitImplied result;
  result.arc_class = search.table().arc_class;
  result.kit_ps = kit_ps;
  Baseline base = search.baseline(data_slew, clock_slew, 1);
  if (!base.ok) {
    result.status = "error: " + base.reason;
    return result;
  }
  result.has_baseline = true;
  bool glitch = result.arc_class == ArcClass::Glitch;
  result.baseline_ps = glitch ? 0 : base.delay_ps;
  result.baseline_glitch_v = glitch ? base.glitch_v : 0;

  const CellContext& context = search.context();
  double vdd = context.setup.vdd;
  ConstraintPoint point = search.point(data_slew, clock_slew, kit_ps, base.period_ps);
  RunFigures run = search.runner().run(point.spec);
  Judgement capture = judge_constraint_run(point, run, vdd, context.thresholds, Criterion::PassFail,
                                           base.figure(result.arc_class), false);
  if (capture.outcome == Outcome::Error) {
    result.status = "error: " + capture.reason;
    return result;
  }
  result.ok = true;
  if (capture.outcome == Outcome::Fail) {
    result.status = "fails to capture (" + capture.reason + ")";
    return result;
  }
  result.captured = true;
  if (glitch) {
    result.glitch_v = capture.glitch_v;
    result.glitch_over_baseline_pct = (capture.glitch_v - base.glitch_v) / vdd * 100;
  } else {
    result.delay_ps = capture.delay_ps;
    result.degradation_pct = (capture.delay_ps / base.delay_ps - 1) * 100;
  }
  result.status = "ok";
  return result;
}

std::string kit_implied_columns() {
  return "index_1,index_2,kit,baseline,delay,degradation_pct,captured,status,arc_class,baseline_glitch_mv,"
         "glitch_mv,glitch_over_baseline_pct_of_swing,when";
}

static std::string number(double value, const char* format = "%.4f") {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

std::string kit_implied_row(double data_slew, double clock_slew, const KitImplied& entry, const std::string& when) {
  bool glitch = entry.arc_class == ArcClass::Glitch;
  bool based = entry.has_baseline;
  std::string status = entry.status;
  std::replace(status.begin(), status.end(), '\n', ' ');
  std::string line = number(data_slew, "%g") + "," + number(clock_slew, "%g") + "," + number(entry.kit_ps) + ",";
  line += (!glitch && based ? number(entry.baseline_ps) : "") + ",";
  line += (!glitch && entry.captured ? number(entry.delay_ps) + "," + number(entry.degradation_pct, "%.3f") : ",");
  line += "," + std::string(entry.ok ? (entry.captured ? "yes" : "no") : "") + "," + csv_field(status) + ",";
  line += arc_class_name(entry.arc_class) + ",";
  line += (glitch && based ? number(entry.baseline_glitch_v * 1000, "%.3f") : "") + ",";
  line += (glitch && entry.captured ? number(entry.glitch_v * 1000, "%.3f") : "") + ",";
  line += glitch && entry.captured ? number(entry.glitch_over_baseline_pct, "%.3f") : "";
  line += "," + csv_field(when);
  return line;
}

}  // namespace pl
