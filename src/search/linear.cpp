#include "search/linear.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

namespace pl {

static std::string offset_text(double offset_ps) {
  char text[64];
  std::snprintf(text, sizeof text, "%.4f ps", offset_ps);
  return text;
}

SweepResult linear_sweep(double origin_ps, double fine_ps, int coarse_steps, int last_step,
                         const std::function<SweepJudgement(double offset_ps, bool first)>& judge) {
  SweepResult result;
  result.origin_ps = origin_ps;
  result.fine_ps = fine_ps;
  result.coarse_ps = fine_ps * coarse_steps;
  if (coarse_steps < 1 || !(fine_ps > 0) || last_step < 1) {
    result.status = "error: sweep needs a positive step and room past the origin";
    return result;
  }

  // Each offset runs once, whichever pass asks for it
  std::map<int, SweepJudgement> seen;
  auto offset = [&](int step) { return origin_ps - step * fine_ps; };
  auto at = [&](int step) -> const SweepJudgement& {
    auto found = seen.find(step);
    if (found != seen.end()) return found->second;
    return seen.emplace(step, judge(offset(step), step == 0)).first->second;
  };
  auto error = [&](int step, const std::string& reason) {
    result.status = "error: at " + offset_text(offset(step)) + " " + reason;
    return result;
  };

  // Coarse pass
  const SweepJudgement& start = at(0);
  if (start.passfail != Outcome::Pass || start.pushout != Outcome::Pass) {
    return error(0, "the quarter-period run does not pass" + (start.reason.empty() ? "" : ": " + start.reason));
  }
  int passfail_last_pass = 0;
  int pushout_last_pass = 0;
  int passfail_fail = -1;
  int pushout_fail = -1;
  for (int step = 0; passfail_fail < 0;) {
    int next = std::min(step + coarse_steps, last_step);
    if (next == step) {
      result.status = "error: no pass-fail failure down to " + offset_text(offset(step));
      return result;
    }
    step = next;
    const SweepJudgement& verdict = at(step);
    if (verdict.passfail == Outcome::Error || verdict.pushout == Outcome::Error) return error(step, verdict.reason);
    if (pushout_fail < 0) {
      if (verdict.pushout == Outcome::Fail) pushout_fail = step;
      else pushout_last_pass = step;
    }
    if (verdict.passfail == Outcome::Fail) passfail_fail = step;
    else passfail_last_pass = step;
  }
  // A run that fails to capture fails both criteria
  if (pushout_fail < 0) pushout_fail = passfail_fail;

  // Fine pass toward each criterion's first failure
  auto approach = [&](int last_pass, int first_fail, bool pushout, double& reference) -> bool {
    for (int step = last_pass + 1; step <= first_fail; ++step) {
      const SweepJudgement& verdict = at(step);
      if (verdict.passfail == Outcome::Error || verdict.pushout == Outcome::Error) {
        error(step, verdict.reason);
        return false;
      }
      if ((pushout ? verdict.pushout : verdict.passfail) == Outcome::Fail) {
        reference = offset(step - 1);
        return true;
      }
    }
    result.status = "error: no failure where the coarse pass found one";
    return false;
  };
  if (!approach(passfail_last_pass, passfail_fail, false, result.passfail_ps)) return result;
  if (!approach(pushout_last_pass, pushout_fail, true, result.pushout_ps)) return result;

  result.ok = true;
  result.status = "ok";
  return result;
}

SweepResult sweep_entry(ConstraintSearch& search, double data_slew, double clock_slew, int coarse_steps) {
  Runner& runner = search.runner();
  const CellContext& context = search.context();
  int runs_before = runner.runs();
  int hits_before = runner.cache_hits();
  auto finish = [&](SweepResult result) {
    result.runs = runner.runs() - runs_before;
    result.cache_hits = runner.cache_hits() - hits_before;
    return result;
  };

  Baseline base = search.baseline(data_slew, clock_slew, 1);
  if (!base.ok) {
    SweepResult failed;
    failed.status = "error: " + base.reason;
    failed.period_ps = base.period_ps;
    return finish(failed);
  }

  // The far side of the edge ends the sweep, as it ends bisection
  double origin = base.period_ps / 4;
  int last_step = static_cast<int>(std::floor(2 * origin / kReferenceFinePs + 1e-9));
  SweepResult result = linear_sweep(origin, kReferenceFinePs, coarse_steps, last_step, [&](double offset, bool first) {
    ConstraintPoint point = search.point(data_slew, clock_slew, offset, base.period_ps);
    RunFigures run = runner.run(point.spec);
    double reference = base.figure(search.table().arc_class);
    Judgement passfail = judge_constraint_run(point, run, context.setup.vdd, context.thresholds, Criterion::PassFail,
                                              reference, first);
    Judgement pushout = judge_constraint_run(point, run, context.setup.vdd, context.thresholds, Criterion::PushOut,
                                             reference, first);
    SweepJudgement verdict;
    verdict.passfail = passfail.outcome;
    verdict.pushout = pushout.outcome;
    verdict.reason = passfail.outcome == Outcome::Error ? passfail.reason : pushout.reason;
    return verdict;
  });
  result.period_ps = base.period_ps;
  return finish(result);
}

}  // namespace pl
