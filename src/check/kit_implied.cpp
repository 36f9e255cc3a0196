#include "check/kit_implied.h"

namespace pl {

KitImplied kit_implied_entry(ConstraintSearch& search, double data_slew, double clock_slew, double kit_ps) {
  KitImplied result;
  result.kit_ps = kit_ps;
  Baseline base = search.baseline(data_slew, clock_slew, 1);
  if (!base.ok) {
    result.status = "error: " + base.reason;
    return result;
  }
  result.baseline_ps = base.delay_ps;

  const CellContext& context = search.context();
  ConstraintPoint point = search.point(data_slew, clock_slew, kit_ps, base.period_ps);
  RunFigures run = search.runner().run(point.spec);
  Judgement capture = judge_constraint_run(point, run, context.setup.vdd, context.thresholds, Criterion::PassFail,
                                           base.delay_ps, false);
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
  result.delay_ps = capture.delay_ps;
  result.degradation_pct = (capture.delay_ps / base.delay_ps - 1) * 100;
  result.status = "ok";
  return result;
}

}  // namespace pl
