#pragma once

#include <cmath>
#include <functional>
#include <utility>

#include "search/constraint.h"

namespace pl {

inline constexpr double kPeriod = 400;
inline constexpr double kBaselinePs = 40;

// What the cell does at an offset and step divisor: whether it captures, and its delay
struct CellResponse {
  bool captured = true;
  double degradation = 0;  // delay / baseline - 1
  bool error = false;
};
using ResponseCurve = std::function<CellResponse(double offset, int step_divisor)>;

// A delay arc whose runs follow a curve, judged as the search judges a run
class SyntheticEntry : public EntryProbe {
 public:
  explicit SyntheticEntry(ResponseCurve curve) : curve_(std::move(curve)) {}

  Baseline baseline(int, double fixed_period) override {
    runs_ += fixed_period > 0 ? 1 : 2;
    Baseline base;
    base.ok = true;
    base.period_ps = fixed_period > 0 ? fixed_period : kPeriod;
    base.delay_ps = kBaselinePs;
    return base;
  }

  Judgement judge(double offset_ps, double, int step_divisor, Criterion criterion, double reference,
                  bool checking) override {
    ++runs_;
    CellResponse response = curve_(offset_ps, step_divisor);
    Judgement judgement;
    if (response.error) {
      judgement.reason = "vector holds NaN";
      return judgement;
    }
    if (!response.captured) {
      judgement.outcome = checking ? Outcome::Error : Outcome::Fail;
      judgement.reason = "output stayed on its old rail";
      return judgement;
    }
    judgement.captured = true;
    judgement.delay_ps = kBaselinePs * (1 + response.degradation);
    bool late = criterion == Criterion::PushOut && judgement.delay_ps / reference - 1 > kPushOutLimit;
    judgement.outcome = late ? Outcome::Fail : Outcome::Pass;
    return judgement;
  }

  int runs() const override { return runs_; }
  int cache_hits() const override { return 0; }

 private:
  ResponseCurve curve_;
  int runs_ = 0;
};

// A hump that peaks at 6% and lies over 5% for 6.8 ps around its centre, above a cliff whose
// own 5% crossing is 0.18 ps above it
inline constexpr double kHumpPeak = 0.06;
inline constexpr double kHumpWidth = 8;

inline double hump_limit(double centre) {
  return centre + kHumpWidth * std::sqrt(std::log(kHumpPeak / kPushOutLimit));
}

inline ResponseCurve hump_above(double cliff, double centre) {
  return [=](double offset, int) -> CellResponse {
    if (offset < cliff) return {false, 0};
    double hump = kHumpPeak * std::exp(-std::pow((offset - centre) / kHumpWidth, 2));
    double rise = 0.06 * std::exp(-(offset - cliff) / 1.0);
    return {true, hump + rise};
  };
}

}  // namespace pl
