#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "search/constraint.h"

namespace pl {

// The study sweeps in 5 ps steps and then 1 ps steps; CI sweeps in 1 ps steps alone
inline constexpr double kReferenceFinePs = 1;
inline constexpr int kReferenceCoarseSteps = 5;

// One run judged under both criteria
struct SweepJudgement {
  Outcome passfail = Outcome::Error;
  Outcome pushout = Outcome::Error;
  std::string reason;
};

struct SweepResult {
  bool ok = false;
  std::string status;    // ok, or error: ...
  bool pushout_nonmonotone = false;  // push-out passed again nearer the edge after a failure
  double origin_ps = 0;  // T/4
  double fine_ps = 0;
  double coarse_ps = 0;
  int runs = 0;
  int cache_hits = 0;
  double period_ps = 0;
  double passfail_ps = 0;  // last passing offset before each criterion's first failure
  double pushout_ps = 0;

  double reference(Criterion criterion) const {
    return criterion == Criterion::PushOut ? pushout_ps : passfail_ps;
  }
};

// Offsets are origin - n x fine for whole n, so that every sweep of an entry lies on one
// lattice. The coarse pass visits every coarse_steps-th offset until the first pass-fail
// failure; each criterion's first failure is then approached in fine steps from its last
// passing coarse offset. coarse_steps = 1 is the plain sweep. last_step bounds n.
SweepResult linear_sweep(double origin_ps, double fine_ps, int coarse_steps, int last_step,
                         const std::function<SweepJudgement(double offset_ps, bool first)>& judge);

// The sweep of one table entry, from its flat baseline; its origin is a quarter period
SweepResult sweep_entry(ConstraintSearch& search, double data_slew, double clock_slew, int coarse_steps);

// Whether an outcome passes again nearer the edge after a failure, over runs given in any
// order. Throws std::invalid_argument on an offset that is not finite, an offset given twice
// or an error outcome, because such a sweep cannot be judged.
bool passes_after_failure(std::vector<std::pair<double, Outcome>> outcomes);

// Guard of a push-out unseen point. The bisection from a bracket around the interpolated value
// cannot see a failing window farther out, so a descending sweep in the reference's coarse step
// from kGuardSpanPs above the found value looks for one. Its first failure moves the value to
// that window's limit, bisected as an entry is.
inline constexpr double kGuardSpanPs = 30;
struct GuardResult {
  std::string status;  // clear, moved, or error: ...
  double value_ps = 0;  // the moved value; the found value when clear
  std::string value_status;  // ok or cliff for the moved value
  double failure_ps = 0;  // first failing offset of the sweep when moved
  int runs = 0;
  int cache_hits = 0;
};
GuardResult guard_pushout_point(EntryProbe& probe, ArcClass arc_class, const EntryResult& found);

}  // namespace pl
