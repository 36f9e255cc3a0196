#include "search/linear.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>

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

  std::vector<std::pair<double, Outcome>> pushout;
  for (const auto& [step, verdict] : seen) pushout.emplace_back(offset(step), verdict.pushout);
  result.pushout_nonmonotone = passes_after_failure(pushout);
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

bool passes_after_failure(std::vector<std::pair<double, Outcome>> outcomes) {
  for (const auto& [offset, outcome] : outcomes) {
    if (!std::isfinite(offset)) throw std::invalid_argument("sweep offset is not a finite number");
    if (outcome == Outcome::Error) throw std::invalid_argument("sweep run at " + offset_text(offset) + " is an error");
  }
  std::sort(outcomes.begin(), outcomes.end(), [](const auto& a, const auto& b) { return a.first > b.first; });
  bool failed = false;
  for (std::size_t i = 0; i < outcomes.size(); ++i) {
    if (i > 0 && outcomes[i].first == outcomes[i - 1].first)
      throw std::invalid_argument("sweep offset " + offset_text(outcomes[i].first) + " is given twice");
    if (outcomes[i].second == Outcome::Fail) failed = true;
    else if (failed) return true;
  }
  return false;
}

GuardResult guard_pushout_point(EntryProbe& probe, ArcClass arc_class, const EntryResult& found) {
  GuardResult result;
  int runs_before = probe.runs();
  int hits_before = probe.cache_hits();
  auto finish = [&](const std::string& status) {
    result.status = status;
    result.runs = probe.runs() - runs_before;
    result.cache_hits = probe.cache_hits() - hits_before;
    return result;
  };
  result.value_ps = found.value_ps;
  if (!found.ok) return finish("error: no found value to guard (" + found.status + ")");

  // The same baseline, period and step as the bisection
  Baseline base;
  base.ok = true;
  base.period_ps = found.period_ps;
  base.delay_ps = found.baseline_ps;
  base.glitch_v = found.baseline_glitch_v;
  double reference = base.figure(arc_class);
  int divisor = found.step_divisor;
  double quarter = found.period_ps / 4;
  double step = kReferenceFinePs * kReferenceCoarseSteps;
  auto judge = [&](double offset) {
    return probe.judge(offset, found.period_ps, divisor, Criterion::PushOut, reference, offset >= quarter);
  };

  // Farthest first; the quarter period passed in the bisection and bounds the sweep
  Bracket bracket;
  bool have_pass = false;
  for (int k = static_cast<int>(std::lround(kGuardSpanPs / step)); k >= 1; --k) {
    double offset = found.value_ps + k * step;
    if (offset >= quarter) continue;
    auto run = judge(offset);
    if (run.outcome == Outcome::Error) return finish("error: guard sweep at " + offset_text(offset) + " " + run.reason);
    if (run.outcome == Outcome::Pass) {
      have_pass = true;
      bracket.pass_ps = offset;
      bracket.pass_delay_ps = run.delay_ps;
      continue;
    }

    // A failing window farther out: its limit is the point's value
    if (!have_pass) {
      auto top = judge(quarter);
      if (top.outcome != Outcome::Pass)
        return finish("error: guard's quarter-period run gives " + outcome_name(top.outcome) + " " + top.reason);
      bracket.pass_ps = quarter;
      bracket.pass_delay_ps = top.delay_ps;
    }
    bracket.fail_ps = offset;
    bracket.fail_captured = run.captured;
    result.failure_ps = offset;
    std::string error = bisect_bracket(probe, arc_class, Criterion::PushOut, base, divisor, bracket);
    if (!error.empty()) return finish(error);
    std::string status = closed_bracket_status(Criterion::PushOut, arc_class == ArcClass::Glitch,
                                               bracket.pass_delay_ps / base.delay_ps - 1, bracket.fail_captured);
    if (status != "ok" && status != kCliffStatus) return finish("error: guard window " + status);
    result.value_ps = bracket.pass_ps;
    result.value_status = status;
    return finish("moved");
  }
  result.value_status = found.status;
  return finish("clear");
}

}  // namespace pl
